korbist tg: on-resistance of the input TGs against input voltage
.include ../circuits/korbist_chopper_in.spice
.param vdd=1.2

VSUP VDD 0 {vdd}
VSS VSS 0 0

* TG ON-RESISTANCE
* One input chopper with static gates. Path A runs through the isolation TG and A1, both with both
* halves on. Path B runs through the isolation TG and B1 with its PMOS half alone, as in test mode.
* Each path carries 1 uA from a source at VIN.
XTG VDD VSS TGA TGB STHI STLO TA TB VDD VSS VSS VDD VSS VDD VDD VSS VSS VSS VSS VDD VSS VDD
+ korbist_chopper_in
VIN VINS 0 {vdd/2}
VSTHI STHI 0 {vdd/2}
VSTLO STLO 0 {vdd/2}
VTGA VINS TGA 0
VTGB VINS TGB 0
ITA TA 0 1u
ITB TB 0 1u

.control
save all
* RON AGAINST INPUT VOLTAGE
* Sweep the source node of each path. Ron is the drop over the carried 1 uA.
dc vin 0.2 1.0 0.01
let ron_both = (v(vins) - v(ta)) / 1u
let ron_single = (v(vins) - v(tb)) / 1u
let half = v(vdd)[0] / 2
meas dc ronmid find ron_both when v(vins)=half
meas dc ronsingle find ron_single when v(vins)=half
let tg_ron_kohm = ronmid / 2e3
let tg_ron_pmos_kohm = (ronsingle - ronmid / 2) / 1e3
echo "tg_ron_kohm = $&tg_ron_kohm"
echo "tg_ron_pmos_kohm = $&tg_ron_pmos_kohm"
.endc
.end
