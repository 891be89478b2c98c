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

* loop mode, acquisition by default. track=1 holds tracking, and track_at
* puts a rising edge into a transient.
.param track=0 track_at=1
Vtrack    track_s 0      PULSE({track*vdd} {vdd} {track_at} 100p 100p 1 2)
Rtrack    track_s TRACK_IN 100

* receiver, its line load and the monitor load
xdut      IN IBIAS OUTP OUTN VDD 0 TRACK_IN IMON krait_rx
Rimon     IMON   0      20k
Rload     OUTP   OUTN   100
Cloadp    OUTP   0      1p
Cloadn    OUTN   0      1p
