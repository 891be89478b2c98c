* ---------------------------------------------------------------------------
* noise.sp   Input-referred noise to 1 GHz
* ---------------------------------------------------------------------------
.param imean=100u
.include ../build/spice/krait_rx.spice
.include fixture.sp
.include logic_held.sp

Vdd   VDD  0   {vdd}
Iphoto pd_k IN DC {imean} AC 1

.control
op

* output noise, 100 kHz to 1 GHz
noise v(outp,outn) iphoto dec 20 100k 1g
setplot noise2
let vnoise = onoise_total

* chain transimpedance to the same output
ac lin 1 50meg 50meg
let zt = abs(v(outp) - v(outn))
let inoise = noise2.vnoise / zt * 1e6
echo "in_rms_ua = $&inoise"

* density curves for the datasheet, in V and A per root hertz
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum inoise_spectrum
.endc
.end
