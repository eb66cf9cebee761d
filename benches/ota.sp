OTA open-loop gain, bandwidth, swing, tail headroom, supply current and full steering of ota and ota_fast, two OTAs of four on a shared bias

.include benches/ota_setup.spice

.control
* A failed operating point becomes a transient one, which the 1 T inductors keep far from DC.
* Each operating point is checked against the servo and CMFB sources, and a miss ends the run.

* Supply current and gain at the input common mode of vcm. The first operating point only gives the
* bias levels: at ff, 125 C, 1.71 V it came out of gmin stepping 0.14 mV off the DC loops, and the
* second one, from its levels, is checked.
op
let level = v(vbn)
alterparam guess_vbn = $&level
let level = v(vbp)
alterparam guess_vbp = $&level
let level = v(vbcn)
alterparam guess_vbcn = $&level
let level = v(vbcp)
alterparam guess_vbcp = $&level
reset
op
let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
if loop_error > 1e-4
  echo "no operating point: the DC loops miss by $&loop_error V (vicm 0)"
  quit 1
end
let supply_ua = -i(vddut)*1e6
echo "ota_supply_ua = $&supply_ua"
let supply_ua = -i(vddfast)*1e6
echo "fast_supply_ua = $&supply_ua"
ac dec 20 10 3G
let gain = vdb(outp, outn)
let phase = 180/pi*cph(v(outp) - v(outn))
meas ac dc_gain find gain at=10
meas ac ugf when gain=0
echo "ota_dc_gain_db = $&dc_gain"
set gain_ref = "$&dc_gain"
let ugf_mhz = ugf/1e6
echo "ota_ugf_mhz = $&ugf_mhz"
meas ac phase_ugf find phase at=$&ugf
let pm = 180 + phase_ugf
echo "ota_pm_deg = $&pm"
let fast_gain = vdb(fastoutp, fastoutn)
let fast_phase = 180/pi*cph(v(fastoutp) - v(fastoutn))
meas ac fast_dc_gain find fast_gain at=10
meas ac fast_ugf when fast_gain=0
echo "fast_dc_gain_db = $&fast_dc_gain"
set fast_gain_ref = "$&fast_dc_gain"
let ugf_mhz = fast_ugf/1e6
echo "fast_ugf_mhz = $&ugf_mhz"
meas ac fast_phase_ugf find fast_phase at=$&fast_ugf
let pm = 180 + fast_phase_ugf
echo "fast_pm_deg = $&pm"

* Tail headroom at both ends of the input common-mode range. The NMOS pair leaves the tail
* least below vcm, so the worse of the two is the figure.
alterparam vicm=0.05
reset
op
let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
if loop_error > 1e-4
  echo "no operating point: the DC loops miss by $&loop_error V (vicm +50 mV)"
  quit 1
end
let tail_above = v(xdut.tail)
echo "ota_tail_vds_above_v = $&tail_above"
set above = "$&tail_above"
let tail_above = v(xfast.tail)
echo "fast_tail_vds_above_v = $&tail_above"
set fast_above = "$&tail_above"
alterparam vicm=-0.05
reset
op
let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
if loop_error > 1e-4
  echo "no operating point: the DC loops miss by $&loop_error V (vicm -50 mV)"
  quit 1
end
let tail_below = v(xdut.tail)
echo "ota_tail_vds_below_v = $&tail_below"
let tail_vds = $above
if tail_below < tail_vds
  let tail_vds = tail_below
end
echo "ota_tail_vds_v = $&tail_vds"
let tail_below = v(xfast.tail)
echo "fast_tail_vds_below_v = $&tail_below"
let tail_vds = $fast_above
if tail_below < tail_vds
  let tail_vds = tail_below
end
echo "fast_tail_vds_v = $&tail_vds"

* Swing label: the per-side output excursion from vcm at which the open-loop gain at 10 Hz has
* fallen 6 dB below its balanced value, from a sweep of the output difference in 50 mV steps.
* The .ac repeats the checked operating point, which starts from the same guess.
alterparam vicm=0
set spread = 0
set swing = 0
set found = 0
set fast_swing = 0
set fast_found = 0
repeat 32
  alterparam vdiff = $spread
  reset
  op
  let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
  let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
  let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
  if loop_error > 1e-4
    echo "no operating point: the DC loops miss by $&loop_error V (output difference $spread V)"
    quit 1
  end
  ac lin 1 10 10
  let half = $spread/2
  if $found = 0
    let fall = $gain_ref - vdb(outp, outn)
    if fall > 6
      set found = 1
    else
      set swing = "$&half"
    end
  end
  if $fast_found = 0
    let fall = $fast_gain_ref - vdb(fastoutp, fastoutn)
    if fall > 6
      set fast_found = 1
    else
      set fast_swing = "$&half"
    end
  end
  if $found = 1
    if $fast_found = 1
      break
    end
  end
  let next = $spread + 0.05
  set spread = "$&next"
end
if $found = 1
  echo "ota_swing_v = $swing"
else
  echo "ota swing sweep ended without a 6 dB fall"
end
if $fast_found = 1
  echo "fast_swing_v = $fast_swing"
else
  echo "fast swing sweep ended without a 6 dB fall"
end

* Full steering: the servo opened, the inputs 0.6 V apart each way, well beyond the pair's linear range,
* and the outputs held at vcm. The folding sources must carry more than the tail, or the cascodes on the
* side that takes the tail turn off. The device lists follow the instance names of design/ota.spice and
* design/ota_fast.spice, and a name that is gone voids the run.
set ota_pmos = ( xcp1 xcp2 xcn1 xcn2 )
set ota_nmos = ( xnp1 xnn1 )
set fast_pmos = ( xcp1 xcp2 xcp3 xcp4 xcn1 xcn2 xcn3 xcn4 )
set fast_nmos = ( xnp1 xnp2 xnn1 xnn2 )
alterparam vdiff=0
alterparam closed=0
alterparam hold=1
set ota_steer = 1
set fast_steer = 1
foreach steer 0.6 -0.6
  alterparam steer=$steer
  reset
  op
  let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
  let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
  let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
  if loop_error > 1e-4
    echo "no operating point: the DC loops miss by $&loop_error V (inputs $steer V apart)"
    quit 1
  end
  foreach device $ota_pmos
    let current = abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[id])
    if current < $ota_steer
      set ota_steer = "$&current"
    end
  end
  foreach device $ota_nmos
    let current = abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[id])
    if current < $ota_steer
      set ota_steer = "$&current"
    end
  end
  foreach device $fast_pmos
    let current = abs(@m.xfast.{$device}.msky130_fd_pr__pfet_01v8[id])
    if current < $fast_steer
      set fast_steer = "$&current"
    end
  end
  foreach device $fast_nmos
    let current = abs(@m.xfast.{$device}.msky130_fd_pr__nfet_01v8[id])
    if current < $fast_steer
      set fast_steer = "$&current"
    end
  end
end
let steer_ua = $ota_steer*1e6
echo "ota_steer_ua = $&steer_ua"
let steer_ua = $fast_steer*1e6
echo "fast_steer_ua = $&steer_ua"

* power-down current of the bias and all four OTAs
alterparam closed=1
alterparam hold=1e12
alterparam steer=0
alterparam off=1
reset
op
let loop_error = abs(v(inp) - v(servop)) + abs(v(inn) - v(servon)) + abs(v(cmc) - v(cmdut))
let loop_error = loop_error + abs(v(fastinp) - v(fastservop)) + abs(v(fastinn) - v(fastservon))
let loop_error = loop_error + abs(v(fastcmc) - v(cmfast)) + abs(v(cmc1) - v(cm1)) + abs(v(cmc2) - v(cm2))
if loop_error > 1e-4
  echo "no operating point: the DC loops miss by $&loop_error V (power-down)"
  quit 1
end
let pd_ua = -(i(vdda) + i(vddut) + i(vddfast))*1e6
echo "ota_pd_ua = $&pd_ua"
.endc
.end
