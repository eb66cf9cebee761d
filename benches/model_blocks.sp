Block figures for the filter's model: both OTAs with their bias, a unit transmission gate and a unit MIM capacitor

.include benches/ota_setup.spice

* unit transmission gate, closed, 10 mV across it at vcm
vswa swa 0 {vdd/2 + 0.005}
vswb swb 0 {vdd/2 - 0.005}
xswitch swa swb vddd 0 0 vdda tgate wn=1 wp=3.6

* unit capacitor of the banks, driven by its own AC source
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* No KLU here: it breaks .noise.
.control
set wr_singlescale
set wr_vecnames

* operating point, the second from the bias levels of the first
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
  echo "no operating point: the DC loops miss by $&loop_error V"
  quit 1
end
let offset_ota = v(inp) - v(inn)
let offset_fast = v(fastinp) - v(fastinn)

* switch on-resistance and gate capacitances
let ron = 0.01/abs(i(vswa))
echo "switch_ron_ohm = $&ron"
let cgg = @m.xswitch.xn.msky130_fd_pr__nfet_01v8_lvt[cgg]
echo "switch_nmos_cgg_f = $&cgg"
let cgg = @m.xswitch.xp.msky130_fd_pr__pfet_01v8_lvt[cgg]
echo "switch_pmos_cgg_f = $&cgg"
let size = @m.xswitch.xn.msky130_fd_pr__nfet_01v8_lvt[w]*1e6
echo "switch_nmos_w_um = $&size"
let size = @m.xswitch.xn.msky130_fd_pr__nfet_01v8_lvt[l]*1e6
echo "switch_nmos_l_um = $&size"
let size = @m.xswitch.xp.msky130_fd_pr__pfet_01v8_lvt[w]*1e6
echo "switch_pmos_w_um = $&size"
let size = @m.xswitch.xp.msky130_fd_pr__pfet_01v8_lvt[l]*1e6
echo "switch_pmos_l_um = $&size"

* gate capacitance of each input pair, one side, then every transistor's offset sensitivity,
* both written in by benches/model_bench.py from the OTAs' netlists
* pair capacitance

* open-loop gain into 3 pF, and the unit capacitor
ac dec 20 1k 3G
let gain_ota = v(outp) - v(outn)
let gain_fast = v(fastoutp) - v(fastoutn)
let mim_c = mag(i(vmim))/(2*pi*frequency)
let gain_db = vdb(outp, outn)
meas ac dc_gain find gain_db at=1k
echo "ota_dc_gain_db = $&dc_gain"
let gain_db = vdb(fastoutp, fastoutn)
meas ac fast_dc_gain find gain_db at=1k
echo "fast_dc_gain_db = $&fast_dc_gain"
meas ac unit_c find mim_c at=1meg
echo "mim_unit_f = $&unit_c"
let gain_ota_mag = mag(gain_ota)
let gain_fast_mag = mag(gain_fast)

* Output noise of each OTA, to be referred to its input by the gain above. Each noise run leaves
* its spectra in the plot before its integrated one.
wrdata model_gain.dat gain_ota_mag gain_fast_mag
noise v(outp, outn) vacp dec 20 1k 3G
setplot previous
let ota_onoise = onoise_spectrum
wrdata model_ota_noise.dat ota_onoise
noise v(fastoutp, fastoutn) vacp dec 20 1k 3G
setplot previous
let fast_onoise = onoise_spectrum
wrdata model_fast_noise.dat fast_onoise

* Transconductance: 1 F on each output, so the output current flows into it at 100 kHz
alter cloadp = 1
alter cloadn = 1
alter cfastloadp = 1
alter cfastloadn = 1
ac lin 1 100k 100k
let gm = mag(v(outp) - v(outn))*2*pi*100e3
echo "ota_gm_s = $&gm"
let gm = mag(v(fastoutp) - v(fastoutn))*2*pi*100e3
echo "fast_gm_s = $&gm"
alter cloadp = 3p
alter cloadn = 3p
alter cfastloadp = 3p
alter cfastloadn = 3p

* Slew current: the servo opened, the inputs 0.6 V apart each way, the outputs held at vcm
alterparam closed=0
alterparam hold=1
set ota_slew = 1
set fast_slew = 1
foreach steer 0.6 -0.6
  alterparam steer=$steer
  reset
  op
  let current = abs(v(outp) - v(outn))/2
  if current < $ota_slew
    set ota_slew = "$&current"
  end
  let current = abs(v(fastoutp) - v(fastoutn))/2
  if current < $fast_slew
    set fast_slew = "$&current"
  end
end
echo "ota_slew_a = $ota_slew"
echo "fast_slew_a = $fast_slew"

* operating point for the offset sensitivities
alterparam closed=1
alterparam hold=1e12
alterparam steer=0
reset
op
* sensitivities
.endc
.end
