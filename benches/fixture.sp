* ---------------------------------------------------------------------------
* fixture.sp   Photodiode, bias source, logic pins and line load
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

* logic pins
* Held by default: clock still, reset asserted, squelch disabled, level
* code 0. A bench that runs the logic sets these after its include, because
* the last definition of a parameter wins.
.param clock_start=1 reset_release=5n released=0 squelch_enable=0
.param level1=0 level0=0 track_forced=0
Vclk      clk_s  0      PULSE(0 {vdd} {clock_start} 100p 100p 12.4n 25n)
Rclk      clk_s  CLK    50
Vrst      rst_s  0      PWL(0 0 {reset_release} 0 {reset_release+100p} {released*vdd})
Rrst      rst_s  RST_N  1k
Vsqen     sqen_s 0      {squelch_enable*vdd}
Rsqen     sqen_s SQ_EN  1k
Vlevel1   lvl1_s 0      {level1*vdd}
Rlevel1   lvl1_s LOS_LEVEL1 1k
Vlevel0   lvl0_s 0      {level0*vdd}
Rlevel0   lvl0_s LOS_LEVEL0 1k

* bridges of the logic
* The deck includes the view of los_ctrl itself, logic_running.sp or
* logic_held.sp. track_forced=1 holds the track bridge high, so an AC bench
* reaches tracking through the same kit inverters.
.model logic_in  adc_bridge in_low={0.5*vdd-1m} in_high={0.5*vdd} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model track_out dac_bridge out_low={track_forced*vdd} out_high={vdd} t_rise=100p t_fall=100p

* receiver and its loads
xdut      IN IBIAS OUTP OUTN VDD 0 CLK RST_N SQ_EN LOS_LEVEL1 LOS_LEVEL0 LOS IMON krait_rx
Rload     OUTP   OUTN   100
Cloadp    OUTP   0      1p
Cloadn    OUTN   0      1p
Clos      LOS    0      50f
Rimon     IMON   0      20k
