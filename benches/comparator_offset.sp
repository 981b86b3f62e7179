* comparator offset to 0.1 mV: a coarse then a fine differential ramp, one decision every 20 ns

Vdd vdd 0 {vdd}

* LATCH through a kit buffer, rising at 10.3 ns and every 20 ns after
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.3n 0.3n 9.7n 20n)
Xbuf clk_src 0 0 vdd vdd latch sky130_fd_sc_hd__buf_4
Vrstb rstb 0 PWL(0 0 5n 0 5.3n {vdd})

* The ramp steps 15 ns after each LATCH rise, while LATCH is low. The coarse
* pass crosses -50 to +50 mV in 2.5 mV steps, which holds the mismatch spread
* (32 mV at worst over 8 schematic samples); the fine pass starts just under
* the coarse result and steps 0.1 mV.
.param vcm = {0.52*vdd}
.param ramp_start = -50m
.param ramp_step = 2.5m
.csparam supply = {vdd}
Bdiff diff 0 V = {ramp_start} + {ramp_step}*floor((time - 5n)/20n)
Binp inp_src 0 V = {vcm} + v(diff)/2
Binn inn_src 0 V = {vcm} - v(diff)/2
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Cinp inp 0 1p
Cinn inn 0 1p

Xdut inp inn latch rstb out outb vdd 0 comparator
Cout out 0 10f
Coutb outb 0 10f

.control
set num_threads=1
save latch out diff
let half = 0.5*supply
let coarse_step = 2.5m
let fine_step = 0.1m

* coarse pass, 41 decisions
tran 1n 840n
meas tran out_start find v(out) at=10n
if out_start gt half
  echo "the comparator output is high before the first decision"
  quit 1
end
meas tran t_coarse when v(out)=half rise=1 from=10n
let decision = floor((t_coarse - 10n)/20n)
let t_latch = 10.3n + decision*20n
meas tran coarse_level find v(diff) at=$&t_latch

* The threshold lies within one coarse step under the first decision of 1,
* so 28 fine decisions from half a fine step below that cover it.
let fine_start = coarse_level - coarse_step - fine_step/2
alterparam ramp_start = $&fine_start
alterparam ramp_step = $&fine_step
reset
tran 1n 580n
meas tran t_fine when v(out)=half rise=1 from=10n
let decision = floor((t_fine - 10n)/20n)
let t_latch = 10.3n + decision*20n
meas tran fine_level find v(diff) at=$&t_latch

let offset_mv = 1000*(fine_level - fine_step/2)
let offset_abs_mv = abs(offset_mv)
echo "offset_signed_mv = $&offset_mv"
echo "offset_mv = $&offset_abs_mv"
.endc
.end
