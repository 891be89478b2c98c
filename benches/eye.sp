* ---------------------------------------------------------------------------
* eye.sp   PRBS7 eye, jitter, bit errors and supply power
* ---------------------------------------------------------------------------
.param imean=100u ipp=20u rate=1e9
.param preamble=16 bits=127 extra=4
.csparam rate={rate}
.csparam preamble={preamble}
.csparam bits={bits}
.csparam stop={(preamble+bits+extra)/rate}
.csparam start={preamble/rate}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/prbs7.inc
.include fixture.sp
.include logic_running.sp

Vdd    VDD  0   {vdd}
xphoto pd_k IN  prbs7_source imean={imean} ipp={ipp} rate={rate} edge=100p

.save v(outp) v(outn) i(vdd)

.control
tran 2p $&stop 0 20p

* waveform for the eye script
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt v(outp)-v(outn)
echo "rate $&rate" > eye_setup.txt
echo "preamble $&preamble" >> eye_setup.txt
echo "bits $&bits" >> eye_setup.txt

* supply power over the measured bits
meas tran isupply avg i(vdd) from=$&start to=$&stop
let power = -isupply * $&vsup * 1e3
echo "power_mw = $&power"
.endc
.end
