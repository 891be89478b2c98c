* ---------------------------------------------------------------------------
* model_blocks.sp   Each block's own AC and DC response, for the model
* ---------------------------------------------------------------------------
* Run through scripts/model_bench.tcl, which puts a break before the inputs
* of la1 to la4 and drv. Closed, a 1 mohm resistor joins the stage before
* and the drive source hangs off a 1 tohm one. Open, the two swap, and the
* source holds the input at the chain's operating point, found first with
* every break closed. One block is driven at a time and keeps its own load,
* and Vsweep inside krait_rx adds a differential DC step to every source,
* or its PWL in a transient.
* The breaks are switched with alter, because each reset after alterparam
* parses the whole netlist again, which takes seconds here. With
* track_forced=1 the deck runs the TIA and la1 alone, from 1 kHz, for the
* loops' tracking corners.
.param imean=100u
.csparam blocks_track={track_forced}
* KLU solver
.option klu
.include model_cells.spice
.include fixture.sp
.include logic_held.sp

Vdd    VDD  0   {vdd}
Iphoto pd_k IN  DC {imean} AC 1

.control
set wr_singlescale
set wr_vecnames

* chain operating point at each block input
op
let v1 = v(xdut.tia_p)
let v2 = v(xdut.tia_n)
alter v.xdut.vdrive_la1_p dc = $&v1
alter v.xdut.vdrive_la1_n dc = $&v2
let v1 = v(xdut.la1_p)
let v2 = v(xdut.la1_n)
alter v.xdut.vdrive_la2_p dc = $&v1
alter v.xdut.vdrive_la2_n dc = $&v2
let v1 = v(xdut.la2_p)
let v2 = v(xdut.la2_n)
alter v.xdut.vdrive_la3_p dc = $&v1
alter v.xdut.vdrive_la3_n dc = $&v2
let v1 = v(xdut.la3_p)
let v2 = v(xdut.la3_n)
alter v.xdut.vdrive_la4_p dc = $&v1
alter v.xdut.vdrive_la4_n dc = $&v2
let v1 = v(xdut.la4_p)
let v2 = v(xdut.la4_n)
alter v.xdut.vdrive_drv_p dc = $&v1
alter v.xdut.vdrive_drv_n dc = $&v2

* TIA, photocurrent in, loaded by la1
if $&blocks_track > 0
  ac dec 40 1k 20g
else
  ac dec 40 10k 20g
end
let h = v(xdut.tia_p) - v(xdut.tia_n)
let h_re = real(h)
let h_im = imag(h)
wrdata block_tia.txt h_re h_im
alter iphoto acmag = 0

* la1, loaded by the next stage
alter r.xdut.rchain_la1_p = 1t
alter r.xdut.rchain_la1_n = 1t
alter r.xdut.rdrive_la1_p = 1m
alter r.xdut.rdrive_la1_n = 1m
alter v.xdut.vdrive_la1_p acmag = 0.5
alter v.xdut.vdrive_la1_n acmag = 0.5
if $&blocks_track > 0
  ac dec 40 1k 20g
else
  ac dec 40 10k 20g
end
let h = (v(xdut.la1_p) - v(xdut.la1_n)) / (v(xdut.la1_in_p) - v(xdut.la1_in_n))
let h_re = real(h)
let h_im = imag(h)
wrdata block_la1.txt h_re h_im

* the rest in acquisition only
if $&blocks_track < 1

* The offset loop would pull la1's DC transfer back, so la2's break opens
* for the sweep, with la2's input held at the operating point.
alter r.xdut.rchain_la2_p = 1t
alter r.xdut.rchain_la2_n = 1t
alter r.xdut.rdrive_la2_p = 1m
alter r.xdut.rdrive_la2_n = 1m
alter e.xdut.edrive_la2_p gain = 0
alter e.xdut.edrive_la2_n gain = 0
dc v.xdut.vsweep -0.6 0.6 0.01
let transfer = v(xdut.la1_p) - v(xdut.la1_n)
wrdata dc_la1.txt transfer

* la2, loaded by the next stage
alter e.xdut.edrive_la2_p gain = 0.5
alter e.xdut.edrive_la2_n gain = -0.5
alter r.xdut.rchain_la1_p = 1m
alter r.xdut.rchain_la1_n = 1m
alter r.xdut.rdrive_la1_p = 1t
alter r.xdut.rdrive_la1_n = 1t
alter v.xdut.vdrive_la1_p acmag = 0
alter v.xdut.vdrive_la1_n acmag = 0
alter r.xdut.rchain_la2_p = 1t
alter r.xdut.rchain_la2_n = 1t
alter r.xdut.rdrive_la2_p = 1m
alter r.xdut.rdrive_la2_n = 1m
alter v.xdut.vdrive_la2_p acmag = 0.5
alter v.xdut.vdrive_la2_n acmag = 0.5
ac dec 40 10k 20g
let h = (v(xdut.la2_p) - v(xdut.la2_n)) / (v(xdut.la2_in_p) - v(xdut.la2_in_n))
let h_re = real(h)
let h_im = imag(h)
wrdata block_la2.txt h_re h_im
dc v.xdut.vsweep -0.6 0.6 0.01
let transfer = v(xdut.la2_p) - v(xdut.la2_n)
wrdata dc_la2.txt transfer

* la3, loaded by the next stage
alter r.xdut.rchain_la2_p = 1m
alter r.xdut.rchain_la2_n = 1m
alter r.xdut.rdrive_la2_p = 1t
alter r.xdut.rdrive_la2_n = 1t
alter v.xdut.vdrive_la2_p acmag = 0
alter v.xdut.vdrive_la2_n acmag = 0
alter r.xdut.rchain_la3_p = 1t
alter r.xdut.rchain_la3_n = 1t
alter r.xdut.rdrive_la3_p = 1m
alter r.xdut.rdrive_la3_n = 1m
alter v.xdut.vdrive_la3_p acmag = 0.5
alter v.xdut.vdrive_la3_n acmag = 0.5
ac dec 40 10k 20g
let h = (v(xdut.la3_p) - v(xdut.la3_n)) / (v(xdut.la3_in_p) - v(xdut.la3_in_n))
let h_re = real(h)
let h_im = imag(h)
wrdata block_la3.txt h_re h_im
dc v.xdut.vsweep -0.6 0.6 0.01
let transfer = v(xdut.la3_p) - v(xdut.la3_n)
wrdata dc_la3.txt transfer

* la4, loaded by the next stage
alter r.xdut.rchain_la3_p = 1m
alter r.xdut.rchain_la3_n = 1m
alter r.xdut.rdrive_la3_p = 1t
alter r.xdut.rdrive_la3_n = 1t
alter v.xdut.vdrive_la3_p acmag = 0
alter v.xdut.vdrive_la3_n acmag = 0
alter r.xdut.rchain_la4_p = 1t
alter r.xdut.rchain_la4_n = 1t
alter r.xdut.rdrive_la4_p = 1m
alter r.xdut.rdrive_la4_n = 1m
alter v.xdut.vdrive_la4_p acmag = 0.5
alter v.xdut.vdrive_la4_n acmag = 0.5
ac dec 40 10k 20g
let h = (v(xdut.la4_p) - v(xdut.la4_n)) / (v(xdut.la4_in_p) - v(xdut.la4_in_n))
let h_re = real(h)
let h_im = imag(h)
wrdata block_la4.txt h_re h_im
dc v.xdut.vsweep -0.6 0.6 0.01
let transfer = v(xdut.la4_p) - v(xdut.la4_n)
wrdata dc_la4.txt transfer

* driver into the line load
alter r.xdut.rchain_la4_p = 1m
alter r.xdut.rchain_la4_n = 1m
alter r.xdut.rdrive_la4_p = 1t
alter r.xdut.rdrive_la4_n = 1t
alter v.xdut.vdrive_la4_p acmag = 0
alter v.xdut.vdrive_la4_n acmag = 0
alter r.xdut.rchain_drv_p = 1t
alter r.xdut.rchain_drv_n = 1t
alter r.xdut.rdrive_drv_p = 1m
alter r.xdut.rdrive_drv_n = 1m
alter v.xdut.vdrive_drv_p acmag = 0.5
alter v.xdut.vdrive_drv_n acmag = 0.5
ac dec 40 10k 20g
let h = (v(outp) - v(outn)) / (v(xdut.drv_in_p) - v(xdut.drv_in_n))
let h_re = real(h)
let h_im = imag(h)
wrdata block_drv.txt h_re h_im
dc v.xdut.vsweep -0.6 0.6 0.01
let transfer = v(outp) - v(outn)
wrdata dc_drv.txt transfer

* Slew of every stage: la1 driven by steps of +-0.3 V through the chain,
* which Vsweep's PWL gives in a transient alone
alter r.xdut.rchain_drv_p = 1m
alter r.xdut.rchain_drv_n = 1m
alter r.xdut.rdrive_drv_p = 1t
alter r.xdut.rdrive_drv_n = 1t
alter r.xdut.rchain_la1_p = 1t
alter r.xdut.rchain_la1_n = 1t
alter r.xdut.rdrive_la1_p = 1m
alter r.xdut.rdrive_la1_n = 1m
tran 1p 9n 0 2p
let la1 = v(xdut.la1_p) - v(xdut.la1_n)
let la2 = v(xdut.la2_p) - v(xdut.la2_n)
let la3 = v(xdut.la3_p) - v(xdut.la3_n)
let la4 = v(xdut.la4_p) - v(xdut.la4_n)
wrdata step_la1.txt la1
wrdata step_la2.txt la2
wrdata step_la3.txt la3
wrdata step_la4.txt la4
end
echo "model_blocks = done"
.endc
.end
