# Driver response with no left-half-plane zero

The first fit of the driver's own response (20 MHz to its -3 dB point near 6 GHz, tt, from a scratch run of the block deck on the extracted TIA) returned a negative s^2 coefficient, a pole pair with one pole in the right half plane, and a negative zero frequency. The driver's response is two real poles, near 6 and 60 GHz at tt, with a right-half-plane zero from its pairs' gate-drain capacitance far above them. A section with a real zero can only bend that shape by moving a pole across.

The fit now drops the zero and fits the section again whenever the zero comes out in the right half plane or the poles are not a stable pair. The driver's zero reads 0 (none) at every corner, and its pair is real (q 0.26 to 0.31).

Covered by fit-real-poles in tests/unit/model_fit.test and by the model agreement row, which runs the driver's fit at every corner.
