logic_cosim: predictor in Icarus co-simulation and as kit gates, against a reference count

.include $ROOT/benches/include/predictor_cosim.spice
.include $ROOT/benches/include/predictor_gates.spice

.param period=500n

* Supply
vsupply vdd 0 {vdd}

* Logic clock, rising 100 ns into each cycle, falling 200 ns later
vlclk lclk 0 pulse(0 {vdd} 100n 0.5n 0.5n 200n {period})

* Reset held over the first two rising edges
vrst rst_n 0 pwl(0 0 1.05u 0 1.0505u {vdd})

* Decisions change at each cycle start: 36 up to past the clamp, 36 down
* through zero, then steps that cross zero both ways
vdec dec 0 pwl(0 0 1u 0 1.001u {vdd} 19u {vdd} 19.001u 0 37u 0 37.001u {vdd}
+ 40u {vdd} 40.001u 0 41u 0 41.001u {vdd} 42u {vdd} 42.001u 0)

* Both views of the logic
xcosim lclk dec rst_n c_dout c_pol c_mag0 c_mag1 c_mag2 c_mag3 c_mag4 c_ovl vdd 0 predictor_cosim
xgates lclk dec rst_n g_dout g_pol g_mag0 g_mag1 g_mag2 g_mag3 g_mag4 g_ovl vdd 0 predictor_gates

* Output loads, about the gate load of the DAC switches
cload_c_dout c_dout 0 20f
cload_c_pol c_pol 0 20f
cload_c_mag0 c_mag0 0 20f
cload_c_mag1 c_mag1 0 20f
cload_c_mag2 c_mag2 0 20f
cload_c_mag3 c_mag3 0 20f
cload_c_mag4 c_mag4 0 20f
cload_c_ovl c_ovl 0 20f
cload_g_dout g_dout 0 20f
cload_g_pol g_pol 0 20f
cload_g_mag0 g_mag0 0 20f
cload_g_mag1 g_mag1 0 20f
cload_g_mag2 g_mag2 0 20f
cload_g_mag3 g_mag3 0 20f
cload_g_mag4 g_mag4 0 20f
cload_g_ovl g_ovl 0 20f

* KLU left both error counts at 0 at tt and took 205 s against 324 s (wall
* time, side by side on one machine).
.option klu

.control
tran 1n 42.6u 0 50n
linearize v(vdd) v(dec) v(c_dout) v(c_pol) v(c_mag0) v(c_mag1) v(c_mag2) v(c_mag3) v(c_mag4) v(c_ovl)
+ v(g_dout) v(g_pol) v(g_mag0) v(g_mag1) v(g_mag2) v(g_mag3) v(g_mag4) v(g_ovl)

* Reference count from the sampled decisions
* The grid is 1 ns, so index = time in ns. A cycle's decision is read 10 ns
* before its rising edge and every output 150 ns after its falling edge.
let period_ns = 500
let cycles = 85
let release_cycle = 2
let half = v(vdd)[0] / 2
let code = 0
let run_length = 0
let dout_ref = 0
let ovl_ref = 0
let cosim_errors = 0
let gates_errors = 0
let ovl_pulses = 0
let code_max = 0
let code_min = 0
let zero_steps = 0
let cycle = 0
while cycle lt cycles
  let start = cycle * period_ns
  if cycle ge release_cycle
    let decision = v(dec)[start + 90] gt half
    let ovl_ref = 0
    if decision ne dout_ref
      let run_length = 1
    else
      if run_length eq 9
        let ovl_ref = 1
        let run_length = 0
        let ovl_pulses = ovl_pulses + 1
      else
        let run_length = run_length + 1
      end
    end
    let dout_ref = decision
    let previous = code
    let code = code + 2 * dout_ref - 1
    if code gt 31
      let code = 31
    end
    if code lt -31
      let code = -31
    end
    if previous eq 0
      let zero_steps = zero_steps + 1
    end
  end
  if code gt code_max
    let code_max = code
  end
  if code lt code_min
    let code_min = code
  end
  let pol_ref = code lt 0
  let mag_ref = abs(code)
  let read = start + 450

  let pol = v(c_pol)[read] gt half
  let mag = (v(c_mag0)[read] gt half) + 2 * (v(c_mag1)[read] gt half) + 4 * (v(c_mag2)[read] gt half)
  let mag = mag + 8 * (v(c_mag3)[read] gt half) + 16 * (v(c_mag4)[read] gt half)
  let dout = v(c_dout)[read] gt half
  let ovl = v(c_ovl)[read] gt half
  if (pol ne pol_ref) or (mag ne mag_ref) or (dout ne dout_ref) or (ovl ne ovl_ref)
    let cosim_errors = cosim_errors + 1
  end

  let pol = v(g_pol)[read] gt half
  let mag = (v(g_mag0)[read] gt half) + 2 * (v(g_mag1)[read] gt half) + 4 * (v(g_mag2)[read] gt half)
  let mag = mag + 8 * (v(g_mag3)[read] gt half) + 16 * (v(g_mag4)[read] gt half)
  let dout = v(g_dout)[read] gt half
  let ovl = v(g_ovl)[read] gt half
  if (pol ne pol_ref) or (mag ne mag_ref) or (dout ne dout_ref) or (ovl ne ovl_ref)
    let gates_errors = gates_errors + 1
  end

  let cycle = cycle + 1
end

echo "checked_cycles = $&cycles"
echo "ovl_pulses = $&ovl_pulses"
echo "code_max = $&code_max"
echo "code_min = $&code_min"
echo "zero_steps = $&zero_steps"
echo "cosim_errors = $&cosim_errors"
echo "gates_errors = $&gates_errors"
.endc

.end
