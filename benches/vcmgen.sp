pohlowpass common-mode reference with its switched-capacitor load

.save v(vcm) i(vsupa)

* supplies, the load switches on their own well supply
vsupa vdda 0 {vdd}
vsupl vddl 0 {vdd}
vsupd vddd 0 {vddd}

* Clock through 50 ohm with 1 ns edges. pd is released at 200 ns and asserted
* again at 2.3 us.
vclk clksrc 0 pulse(0 {vddd} 0 1n 1n 49n 100n)
rclk clksrc clk 50
vpd pdsrc 0 pwl(0 {vddd} 200n {vddd} 201n 0 2300n 0 2301n {vddd})
rpd pdsrc pd 50
vrst rst 0 0

xgate clk pd rst clkg en pda pdab rsta rstab vddd 0 pdgate
xclock clkg en p1 p1b p1a p1ab p2 p2b p2a p2ab vddd 0 clockgen
xvcm pda pdab vcm vdda 0 vcmgen

* phase line wiring
cw1 p1 0 200f
cw1b p1b 0 200f
cw1a p1a 0 100f
cw1ab p1ab 0 100f
cw2 p2 0 200f
cw2b p2b 0 200f
cw2a p2a 0 100f
cw2ab p2ab 0 100f

* Signal nodes at full-scale swing, 0.3 V either side of the common mode. The
* sources are fixed, so the switched capacitors also pull vcm towards vdda/2
* through about 25 kohm. Under CMFB the outputs follow vcm instead.
vinp inps 0 {vdd/2+0.3}
vinn inns 0 {vdd/2-0.3}
rinp inps inp 1k
rinn inns inn 1k
voutp outps 0 {vdd/2+0.3}
voutn outns 0 {vdd/2-0.3}
routp outps outp 200
routn outns outn 200
vground grounds 0 {vdd/2}
rground grounds ground 1k

* The load stands for the sampling capacitors of both biquads and the CMFB of the
* four OTAs with 4 pF in all, but the switches on vcm have the filter's full width
* (about 240 um of NMOS and 850 um of PMOS), since their well leakage and charge
* injection set the error at ff_hot.

* input sampling, 0.6 pF a side, reset on p1
xkip kip 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=30
xkin kin 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=30
xsip kip inp p2 p2b 0 vddl tgate wn=4 wp=14.4
xsin kin inn p2 p2b 0 vddl tgate wn=4 wp=14.4
xrip kip vcm p1 p1b 0 vddl tgate wn=4 wp=14.4
xrin kin vcm p1 p1b 0 vddl tgate wn=4 wp=14.4

* output sampling and CMFB, 1 pF a side, reset on p1
xkop kop 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xkon kon 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=50
xsop kop outp p2 p2b 0 vddl tgate wn=56 wp=201.6
xson kon outn p2 p2b 0 vddl tgate wn=56 wp=201.6
xrop kop vcm p1 p1b 0 vddl tgate wn=56 wp=201.6
xron kon vcm p1 p1b 0 vddl tgate wn=56 wp=201.6

* top plates reset on p2a, 0.2 pF a side
xkap kap 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkan kan 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xgap kap ground p1a p1ab 0 vddl tgate wn=18 wp=64.8
xgan kan ground p1a p1ab 0 vddl tgate wn=18 wp=64.8
xcap kap vcm p2a p2ab 0 vddl tgate wn=18 wp=64.8
xcan kan vcm p2a p2ab 0 vddl tgate wn=18 wp=64.8

* top plates reset on p1a, 0.2 pF a side
xkbp kbp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xkbn kbn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xgbp kbp ground p2a p2ab 0 vddl tgate wn=44 wp=158.4
xgbn kbn ground p2a p2ab 0 vddl tgate wn=44 wp=158.4
xcbp kbp vcm p1a p1ab 0 vddl tgate wn=44 wp=158.4
xcbn kbn vcm p1a p1ab 0 vddl tgate wn=44 wp=158.4

.control
tran 0.05n 3300n 0 0.2n
linearize v(vcm) i(vsupa)
let step = time[1] - time[0]
let half_supply = @vsupa[dc]/2

* Settling. The mean over a trailing 100 ns window is taken every 10 ns after pd
* release, and the last window that is off the final mean by more than 0.1% marks
* the settling time.
let release = 201n
let span = floor(100n/step + 0.5)
let stride = floor(10n/step + 0.5)
let last = floor(2200n/step + 0.5)
let final = mean(v(vcm)[last - span, last - 1])
let tolerance = 0.001*final
let settled = release
let index = floor(release/step + 0.5) + span
while index le last
  let window_mean = mean(v(vcm)[index - span, index - 1])
  if abs(window_mean - final) gt tolerance
    let settled = time[index]
  end
  let index = index + stride
end
let vcm_settle_us = (settled - release)*1e6
let vcm_error_mv = (final - half_supply)*1e3

* ripple and supply current over the last settled cycle
let cycle = v(vcm)[last - span, last - 1]
let vcm_ripple_mv = (vecmax(cycle) - vecmin(cycle))*1e3
let vcm_supply_ua = -mean(i(vsupa)[last - span, last - 1])*1e6

* power-down, after the clamp has discharged vcm
let first_pd = floor(2900n/step + 0.5)
let last_pd = length(time) - 1
let vcm_pd_ua = abs(mean(i(vsupa)[first_pd, last_pd]))*1e6
let vcm_pd_mv = vecmax(v(vcm)[first_pd, last_pd])*1e3

echo "vcm_error_mv = $&vcm_error_mv"
echo "vcm_settle_us = $&vcm_settle_us"
echo "vcm_supply_ua = $&vcm_supply_ua"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "vcm_pd_ua = $&vcm_pd_ua"
echo "vcm_pd_mv = $&vcm_pd_mv"
.endc

.end
