`timescale 1s / 1fs

// exact solution of the loop filter's node equations over a stretch of constant pump current
//   c2 dv/dt = i - (v - p)/r - g (v - vmid)      (vctrl node, g = 1/r_hold in hold, else 0)
//   c1 dp/dt = (v - p)/r                          (c1 plate)
// that is x' = a x + b with x = (v, p), so x(t) = e^(a t) x0 + phi1(a, t) b. Sylvester's formula
// on the two real eigenvalues l1, l2 of a splits it into modes,
//   x(t) = sum over k of  e^(lk t) mk x0 + phi1(lk, t) mk b,   m1 = (a - l2)/(l1 - l2), m2 = (a - l1)/(l2 - l1)
// with phi1(l, t) = (e^(l t) - 1)/l. The area of v, the integral of v dt that the ring's phase
// needs, takes phi1 and phi2(l, t) = (e^(l t) - 1 - l t)/l^2 in their places.

package filter_solution;

  typedef struct {
    real start;                 // s
    real area;                  // integral of vctrl from time 0 to start, V s
    real lambda1, lambda2;      // eigenvalues of a, 1/s
    real v_free1, v_free2;      // vctrl's share of each mode from the initial state, V
    real v_forced1, v_forced2;  // and from the forcing, V/s
    real p_free1, p_free2;      // the plate's
    real p_forced1, p_forced2;
  } segment_t;

  function automatic segment_t begin_segment(real start, real v, real p, real area, real current, bit hold,
                                             real hold_conductance, real vmid, real r, real c1, real c2);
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

endpackage
