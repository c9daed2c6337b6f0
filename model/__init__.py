"""Phase-noise and frequency model of satlo.

The phase noise follows the linear time-variant method of "9.3-10.4-GHz-Band
Cross-Coupled Complementary Oscillator With Low Phase-Noise Performance"
(Jia, Ma, Yeo, Do), Section III: the impulse sensitivity function of the tank
nodes, weighted by each device's noise modulation function, turns the noise
densities at the differential zero crossing into phase noise by its equations
(9) to (11). Noise on the slow bias nodes enters as frequency modulation,
L = S_f / (2 f_m^2). Since ngspice has no periodic noise analysis, every
phase-noise figure is an LTV model estimate.
"""
