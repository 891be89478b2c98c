* ---------------------------------------------------------------------------
* fixture.sp   Photodiode, bias source and line load of every bench
* ---------------------------------------------------------------------------

* photodiode, cathode on a clean bench rail
Vcathode  pd_k   0      1.8
Cpd       pd_k   IN     400f
Rpd       pd_k   IN     100meg

* bias current from a clean reference, with its source impedance
Vbias_ref bias_r 0      1.8
Ibias     bias_r IBIAS  100u
Rbias     bias_r IBIAS  2meg
Cbias     IBIAS  0      0.5p

* receiver and its line load
xdut      IN IBIAS OUTP OUTN VDD 0 krait_rx
Rload     OUTP   OUTN   100
Cloadp    OUTP   0      1p
Cloadn    OUTN   0      1p
