* ---------------------------------------------------------------------------
* mode_change.sp   PRBS7 eye across a change from acquisition to tracking
* ---------------------------------------------------------------------------
.param imean=100u ipp=20u rate=1e9
.param preamble=16 bits=1500 extra=4
.csparam rate={rate}
.csparam preamble={preamble}
.csparam bits={bits}
.csparam stop={(preamble+bits+extra)/rate}
.csparam start={preamble/rate}
.include ../build/spice/krait_rx.spice
.include ../build/stim/prbs7_long.inc
.include fixture.sp

* after the fixture, whose default would otherwise win
.param track_at=143n

Vdd    VDD  0   {vdd}
xphoto pd_k IN  prbs7_source imean={imean} ipp={ipp} rate={rate} edge=100p

.save v(outp) v(outn) v(xdut.tia_p) v(xdut.tia_n) v(xdut.la4_p) v(xdut.la4_n)

.control
tran 2p $&stop 0 5p

* waveform for the eye script
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt v(outp)-v(outn)
echo "rate $&rate" > eye_setup.txt
echo "preamble $&preamble" >> eye_setup.txt
echo "bits $&bits" >> eye_setup.txt

* Mean of the TIA and la4 outputs over each PRBS7 period after the change,
* against the period before it. PRBS7 is balanced, so a period's mean
* moves only with the loops.
let tia = (v(xdut.tia_p) - v(xdut.tia_n)) * 1e3
let la4 = (v(xdut.la4_p) - v(xdut.la4_n)) * 1e3
let period = 127 / $&rate
let from = $&start
let to = from + period
meas tran tia_base avg tia from=$&from to=$&to
meas tran la4_base avg la4 from=$&from to=$&to
let tia_shift = 0
let la4_shift = 0
let from = from + period
let to = from + period
while to <= $&stop
  meas tran tia_window avg tia from=$&from to=$&to
  meas tran la4_window avg la4 from=$&from to=$&to
  if abs(tia_window - tia_base) > tia_shift
    let tia_shift = abs(tia_window - tia_base)
  end
  if abs(la4_window - la4_base) > la4_shift
    let la4_shift = abs(la4_window - la4_base)
  end
  let from = to
  let to = to + period
end
echo "tia_shift_mv = $&tia_shift"
echo "la4_shift_mv = $&la4_shift"
.endc
.end
