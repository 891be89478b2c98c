* ---------------------------------------------------------------------------
* los.sp   Loss of signal, squelch and release in one run
* ---------------------------------------------------------------------------
* After the loss the signal falls to 4 uA p-p at a low mean and to no
* modulation at a high one, so that one run a mean covers both.
.param imean=10u ipp=16u rate=1e9
.param ipp_after={imean < 100u ? 4u : 0}
.param signal_bits=500 stop_bits=1000
.csparam rate={rate}
.csparam loss={signal_bits/rate}
.csparam stop={stop_bits/rate}
.csparam signal_bits={signal_bits}
.csparam vsup={vdd}
* KLU solver
.option klu
.include ../build/spice/krait_rx.spice
.include ../build/stim/los.inc
.include fixture.sp
.include logic_running.sp

* logic running with squelch enabled
.param clock_start=3n released=1 squelch_enable=1

Vdd    VDD  0   {vdd}
xphoto pd_k IN  los_source imean={imean} ipp={ipp} ipp_after={ipp_after} rate={rate} edge=100p

.save v(outp) v(outn) v(los) v(xdut.sq) i(vdd)

.control
tran 2p $&stop 0 20p

let half = $&vsup / 2
let out = v(outp) - v(outn)
let held = v(outn) - v(outp)

* LOS clears and stays low until the loss
meas tran los_clear when v(los)=$&half fall=last from=0 to=$&loss
meas tran los_at_loss find v(los) at=$&loss
if los_at_loss < $&half
  let clear_us = los_clear * 1e6
  echo "los_clear_us = $&clear_us"
else
  echo "los: LOS is high at the loss, so it never cleared for good"
end

* LOS sets after the loss. A LOS that never sets fails the measure, which
* voids the run.
meas tran los_rise when v(los)=$&half rise=1 from=$&loss
let set_us = (los_rise - $&loss) * 1e6
echo "los_set_us = $&set_us"

* squelched output, OUTP held low while sq is high, from 2 ns after sq rises
* to 2 ns before it falls
meas tran sq_on when v(xdut.sq)=$&half rise=1
meas tran sq_off when v(xdut.sq)=$&half fall=1
let first_from = sq_on + 2n
let first_to = sq_off - 2n
meas tran first_least min held from=$&first_from to=$&first_to
meas tran sq_again when v(xdut.sq)=$&half rise=1 from=$&loss
let second_from = sq_again + 2n
meas tran second_least min held from=$&second_from to=$&stop
let squelch = min(first_least, second_least) * 1e3
echo "squelch_mv = $&squelch"

* eye from 100 ns after LOS falls, ending six bits before the loss
let first_bit = ceil((los_clear + 100n) * $&rate)
let measured_bits = $&signal_bits - 6 - first_bit
set wr_singlescale
set wr_vecnames
wrdata eye_wave.txt out
echo "rate $&rate" > eye_setup.txt
echo "preamble $&first_bit" >> eye_setup.txt
echo "bits $&measured_bits" >> eye_setup.txt

meas tran isupply avg i(vdd) from=0 to=$&stop
let power = -isupply * $&vsup * 1e3
echo "power_mw = $&power"
.endc
.end
