"""Noise budget of the loop: phase noise by source, loop shaping and rms jitter."""
