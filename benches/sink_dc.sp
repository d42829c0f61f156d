sink_dc: column sink current against the column level
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/urbisk_sink.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vpower_down power_down 0 0
vcolumn column 0 0.45

* the bias bank's reference current, ideal here
ireference vdd bias_n 0.5u

xsink vdd 0 column bias_n power_down urbisk_sink

.control
save i(vcolumn) v(bias_n)
dc vcolumn 0 0.9 5m
meas dc sink_045 find i(vcolumn) at=0.45
meas dc sink_015 find i(vcolumn) at=0.15
let current_ua = -1e6*sink_045
let compliance_pct = 100*(sink_045 - sink_015)/sink_045
echo "current_ua = $&current_ua"
echo "compliance_pct = $&compliance_pct"
.endc
.end
