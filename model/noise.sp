* model parameters: sampled noise of the input capacitors and of the integrator, from .noise

* The parameters are rms voltages integrated over the .noise sweep:
*   noise_sample_in_v    A's two halves (their sum) as they take VIN through the input switch in phi1
*   noise_sample_ref_v   the same as the halves take VREFP and VREFN in phi2
*   noise_phi2_v         integrator output OUTN - OUTP in phi2, Ci in feedback
*   noise_phi1_v         summing nodes SN - SP in phi1, where auto-zero leaves it
* They size the model's noise, which is an estimate: ngspice's devices are
* silent in transient and it has no periodic noise analysis. The bench sets
* speed_level.

Vdd vdd 0 {vdd}
Vrefp vrefp 0 {vrefp}
Vrefn vrefn 0 {vrefn}
Vmid mid 0 {vrefp/2}
Vspeed speed 0 {speed_level*vdd}
.csparam supply = {vdd}

* Sampling capacitor A on its input switch, VIN through the bench's 1 kOhm
* source, summing nodes held where auto-zero leaves them
Vin vin_src 0 {(vrefp + vrefn)/2} AC 1
Rin vin_src vin 1k
Vps ps 0 {vdd}
Vpsb psb 0 0
Vpr pr 0 0
Vprb prb 0 {vdd}
Vsa sa 0 {0.52*vdd}
Xina vin ah al ps psb pr prb vrefp vrefn vdd 0 input_switch
Xarraya sa sa ah al mid mid mid mid mid mid mid mid mid mid mid mid mid mid 0 unit_array
Bqa qa 0 V = v(ah) + v(al)

* Integrator in each phase's switch configuration, loaded by the array with
* its bottom plates held. The chokes and the CMFB level stand in for the
* switching at DC alone, as in the stability bench.
Vh h 0 {vdd}
Vl l 0 0
Ibias2 vdd ibias2 {ibias}
Ibias1 vdd ibias1 {ibias}
Xarray2 sp2 sn2 mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid 0 unit_array
Xint2 sp2 sn2 outp2 outn2 sp2 sn2 cmfb2 cmfb2 l h l h h l h l l h l h ibias2 speed vdd 0 integrator_loop
Laz2p outp2 az2p 1G
Raz2p az2p sp2 1
Laz2n outn2 az2n 1G
Raz2n az2n sn2 1
Bcm2 cm2 0 V = (v(outp2) + v(outn2))/2 - v(xint2.vocm) + v(xint2.vbn)
Lcm2 cmfb2 cm2l 1G
Rcm2 cm2l cm2 1

Xarray1 sp1 sn1 mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid mid 0 unit_array
Xint1 sp1 sn1 outp1 outn1 sp1 sn1 cmfb1 cmfb1 h l h l l h l h l h l h ibias1 speed vdd 0 integrator_loop
Bcm1 cm1 0 V = (v(outp1) + v(outn1))/2 - v(xint1.vocm) + v(xint1.vbn)
Lcm1 cmfb1 cm1l 1G
Rcm1 cm1l cm1 1

.include $ROOT/spice/integrator.spice

.control
set num_threads=1

* kT/C of the halves: the sweep reaches well past every switch's RC corner
noise v(qa) vin dec 10 1e3 1e11
echo "noise_sample_in_v = $&onoise_total"
alter @vps[dc] = 0
alter @vpsb[dc] = $&supply
alter @vpr[dc] = $&supply
alter @vprb[dc] = 0
noise v(qa) vin dec 10 1e3 1e11
echo "noise_sample_ref_v = $&onoise_total"

* Auto-zero takes out the OTA's noise well below the clock, so these sweeps
* start at 100 kHz.
noise v(outn2, outp2) vin dec 10 1e5 1e10
echo "noise_phi2_v = $&onoise_total"
noise v(sn1, sp1) vin dec 10 1e5 1e10
echo "noise_phi1_v = $&onoise_total"
.endc
.end
