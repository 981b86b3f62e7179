* model parameters: OTA gain and output swing at the speed's bias, from .op and .ac

* The parameters are:
*   ota_gain           differential gain where the output is at zero, V/V
*   ota_clip_high_v    differential output OUTN - OUTP where the gain has fallen
*   ota_clip_low_v     to a tenth of ota_gain, on the positive and negative side
*   ota_vocm_v         output common mode that the bias block sets
* The bench sets speed_level (0 narrowband, 1 wideband).

Vdd vdd 0 {vdd}
Ibias vdd ibias {ibias}
Vspeed speed 0 {speed_level*vdd}

Xbias ibias speed vocm vbn vcn vbp vcp vdd 0 bias

* The OTA in unity gain as auto-zero has it, with a source in each feedback
* path that sets the output level. An open-loop .dc sweep needs gmin stepping
* at every point under ngspice's HSPICE mode, so the gain is taken from .ac
* at each level instead. INM is the inverting input for OUTP.
Vfb inm outp 0 AC 1
Efb inp outn inm outp -1
Xota inm inp outp outn cmfb vbn vcn vbp vcp vdd 0 ota

* The switched-capacitor CMFB (xschem/cmfb.sch) settles its control to
* VBN + (output common mode - VOCM), which is all it does at DC.
Bcmfb cmfb 0 V = v(vbn) + (v(outp) + v(outn))/2 - v(vocm)

.control
set num_threads=1
save outp outn inp inm vocm

* output and gain at one level of the feedback source
alter vfb dc = 0
op
let level_out = v(outn) - v(outp)
let vocm_level = v(vocm)
set out_zero = "$&level_out"
set vocm_value = "$&vocm_level"
ac lin 1 10 10
let gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inm))
set gain_zero = "$&gain"
let threshold = gain/10
set threshold_value = "$&threshold"
echo "ota_gain = $gain_zero"
echo "ota_vocm_v = $vocm_value"

* Each side steps the level by 25 mV until the gain falls below a tenth
* of ota_gain, and the clip level is interpolated between the last two steps.
* The loop's own vectors live in the const plot, since op and ac each open
* a plot of their own.
foreach side 1 -1
  setplot const
  let last_out = $out_zero
  let last_gain = $gain_zero
  let level = 0
  let found = 0
  while found = 0
    setplot const
    let level = level + $side*0.025
    if abs(level) gt 1.5
      echo "the output does not clip within the sweep"
      quit 1
    end
    alter vfb dc = $&level
    op
    let now_out = v(outn) - v(outp)
    set now_out_value = "$&now_out"
    ac lin 1 10 10
    let now_gain = mag(v(outp) - v(outn))/mag(v(inp) - v(inm))
    set now_gain_value = "$&now_gain"
    setplot const
    if $now_gain_value lt $threshold_value
      let clip = last_out + ($now_out_value - last_out)*(last_gain - $threshold_value)/(last_gain - $now_gain_value)
      if $side gt 0
        echo "ota_clip_high_v = $&clip"
      else
        echo "ota_clip_low_v = $&clip"
      end
      let found = 1
    else
      let last_out = $now_out_value
      let last_gain = $now_gain_value
    end
  end
end
.endc
.end
