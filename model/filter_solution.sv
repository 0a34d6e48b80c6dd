`timescale 1s / 1fs

// exact solution of the loop filter's node equations over a stretch of constant pump current
//   c2 dv/dt = i - (v - p)/r - g (v - vmid)      (vctrl node, g = 1/r_hold in hold, else 0)
//   c1 dp/dt = (v - p)/r                          (c1 plate)
// that is x' = a x + b with x = (v, p), so x(t) = e^(a t) x0 + phi1(a, t) b. Sylvester's formula
// on the two real eigenvalues l1, l2 of a splits it into modes,
//   x(t) = sum over k of  e^(lk t) mk x0 + phi1(lk, t) mk b,   m1 = (a - l2)/(l1 - l2), m2 = (a - l1)/(l2 - l1)
// with phi1(l, t) = (e^(l t) - 1)/l. The area of v, the integral of v dt that the ring's phase
// needs, takes phi1 and phi2(l, t) = (e^(l t) - 1 - l t)/l^2 in their places.
//
// The ring follows vctrl through its tuning path (the v-to-i amplifier and the mirrors) with a lag,
//   tau du/dt = v - u
// so the control u that the ring sees is v through a first-order lag. Each term of v passes it on its
// own: e^(l t) becomes e^(l t)/(1 + l tau), phi1(l, t) becomes psi(l, t) = (e^(l t)/(1 + l tau) - 1)/l,
// and the lag's own mode e^(-t/tau) takes up u at the start. The area of u, which the ring's phase
// integrates, follows from the same equation: integral of u dt = integral of v dt - tau (u(t) - u(0)).

package filter_solution;

  typedef struct {
    real start;                 // s
    real area;                  // integral of vctrl from time 0 to start, V s
    real lambda1, lambda2;      // eigenvalues of a, 1/s
    real v_free1, v_free2;      // vctrl's share of each mode from the initial state, V
    real v_forced1, v_forced2;  // and from the forcing, V/s
    real p_free1, p_free2;      // the plate's
    real p_forced1, p_forced2;
    real tau;                   // the tuning path's lag, s
    real u_start;               // the ring's control u at start, V
    real u_area;                // integral of u from time 0 to start, V s
    real u_lag;                 // u's share of the lag's own mode, V
  } segment_t;

  function automatic segment_t begin_segment(real start, real v, real p, real area, real current, bit hold,
                                             real hold_conductance, real vmid, real r, real c1, real c2,
                                             real tau, real u, real u_area);
    segment_t s;
    real g = hold ? hold_conductance : 0.0;
    real a11 = -(1.0 / r + g) / c2;
    real a12 = 1.0 / (r * c2);
    real a21 = 1.0 / (r * c1);
    real a22 = -1.0 / (r * c1);
    real b1 = (current + g * vmid) / c2;
    real root = $sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
    real spread;
    s.start = start;
    s.area = area;
    s.lambda1 = 0.5 * (a11 + a22) + root;
    s.lambda2 = 0.5 * (a11 + a22) - root;
    spread = s.lambda1 - s.lambda2;
    s.v_free1 = ((a11 - s.lambda2) * v + a12 * p) / spread;
    s.v_free2 = -((a11 - s.lambda1) * v + a12 * p) / spread;
    s.p_free1 = (a21 * v + (a22 - s.lambda2) * p) / spread;
    s.p_free2 = -(a21 * v + (a22 - s.lambda1) * p) / spread;
    s.v_forced1 = (a11 - s.lambda2) * b1 / spread;
    s.v_forced2 = -(a11 - s.lambda1) * b1 / spread;
    s.p_forced1 = a21 * b1 / spread;
    s.p_forced2 = -a21 * b1 / spread;
    s.tau = tau;
    s.u_start = u;
    s.u_area = u_area;
    s.u_lag = 0.0;
    if (tau > 0.0) begin
      assert ((1.0 + s.lambda1 * tau) * (1.0 + s.lambda2 * tau) != 0.0)
        else $fatal(1, "a filter mode at -1/tau: tau %g s, modes %g and %g 1/s", tau, s.lambda1, s.lambda2);
      s.u_lag = u - (s.v_free1 / (1.0 + s.lambda1 * tau) + s.v_free2 / (1.0 + s.lambda2 * tau) +
                     s.v_forced1 * psi(s.lambda1, 0.0, tau, 1.0) + s.v_forced2 * psi(s.lambda2, 0.0, tau, 1.0));
    end
    return s;
  endfunction

  // phi1 and phi2 of one mode from its exponential, with their series where l t is small
  function automatic real phi1(real l, real t, real exponential);
    real x = l * t;
    if (x > -1e-5 && x < 1e-5) return t * (1.0 + x / 2.0 + x * x / 6.0);
    return (exponential - 1.0) / l;
  endfunction

  function automatic real phi2(real l, real t, real exponential);
    real x = l * t;
    if (x > -1e-3 && x < 1e-3) return t * t * (0.5 + x / 6.0 + x * x / 24.0);
    return (exponential - 1.0 - x) / (l * l);
  endfunction

  // phi1 through the lag, with its series where l t and l tau are small
  function automatic real psi(real l, real t, real tau, real exponential);
    real x = l * (t > tau ? t : tau);
    if (x > -1e-5 && x < 1e-5) return (t - tau) + l * (0.5 * t * t - t * tau + tau * tau);
    return (exponential / (1.0 + l * tau) - 1.0) / l;
  endfunction

  // vctrl and its area at a time within the segment
  function automatic void evaluate(const ref segment_t s, input real now, output real v, output real area);
    real t = now - s.start;
    real e1 = $exp(s.lambda1 * t);
    real e2 = $exp(s.lambda2 * t);
    real first1 = phi1(s.lambda1, t, e1);
    real first2 = phi1(s.lambda2, t, e2);
    v = s.v_free1 * e1 + s.v_free2 * e2 + s.v_forced1 * first1 + s.v_forced2 * first2;
    area = s.area + s.v_free1 * first1 + s.v_free2 * first2 +
           s.v_forced1 * phi2(s.lambda1, t, e1) + s.v_forced2 * phi2(s.lambda2, t, e2);
  endfunction

  function automatic real vctrl(const ref segment_t s, input real now);
    real t = now - s.start;
    real e1 = $exp(s.lambda1 * t);
    real e2 = $exp(s.lambda2 * t);
    return s.v_free1 * e1 + s.v_free2 * e2 + s.v_forced1 * phi1(s.lambda1, t, e1) +
           s.v_forced2 * phi1(s.lambda2, t, e2);
  endfunction

  function automatic real plate(const ref segment_t s, input real now);
    real t = now - s.start;
    real e1 = $exp(s.lambda1 * t);
    real e2 = $exp(s.lambda2 * t);
    return s.p_free1 * e1 + s.p_free2 * e2 + s.p_forced1 * phi1(s.lambda1, t, e1) +
           s.p_forced2 * phi1(s.lambda2, t, e2);
  endfunction

  function automatic real area(const ref segment_t s, input real now);
    real t = now - s.start;
    real e1 = $exp(s.lambda1 * t);
    real e2 = $exp(s.lambda2 * t);
    return s.area + s.v_free1 * phi1(s.lambda1, t, e1) + s.v_free2 * phi1(s.lambda2, t, e2) +
           s.v_forced1 * phi2(s.lambda1, t, e1) + s.v_forced2 * phi2(s.lambda2, t, e2);
  endfunction

  // the ring's control u at a time within the segment
  function automatic real lagged(const ref segment_t s, input real now);
    real t = now - s.start;
    real e1, e2;
    if (s.tau == 0.0) return vctrl(s, now);
    e1 = $exp(s.lambda1 * t);
    e2 = $exp(s.lambda2 * t);
    return s.v_free1 * e1 / (1.0 + s.lambda1 * s.tau) + s.v_free2 * e2 / (1.0 + s.lambda2 * s.tau) +
           s.v_forced1 * psi(s.lambda1, t, s.tau, e1) + s.v_forced2 * psi(s.lambda2, t, s.tau, e2) +
           s.u_lag * $exp(-t / s.tau);
  endfunction

  // the integral of u from time 0
  function automatic real lagged_area(const ref segment_t s, input real now);
    return s.u_area + (area(s, now) - s.area) - s.tau * (lagged(s, now) - s.u_start);
  endfunction

  // both at once
  function automatic void control(const ref segment_t s, input real now, output real u, output real u_area);
    u = lagged(s, now);
    u_area = s.u_area + (area(s, now) - s.area) - s.tau * (u - s.u_start);
  endfunction

endpackage
