ota_dc: ota output current against the column level around vref
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/urbisk_ota.spice
.param vdd=1.8
* Bias levels are those of the bias bank and sink at tt with 0.5 uA into
* iref. Each corner of the configuration sets its own.
.param bias_n_level=0.5154 bias_p_level=0.7068 bias_cn_level=0.8780 bias_cp_level=0.5296

vvdd vdd 0 {vdd}
vbias_n bias_n 0 {bias_n_level}
vbias_p bias_p 0 {bias_p_level}
vbias_cn bias_cn 0 {bias_cn_level}
vbias_cp bias_cp 0 {bias_cp_level}
vreset reset 0 {vdd}
vsample sample 0 0
vpower_down power_down 0 0
vref vref 0 0.45
vcolumn column 0 0.45

* Hold the gate bus at the typical level that M1 needs, so that the output
* current can be read from its source. Positive current leaves the ota.
vgate_bus gate_bus 0 1.3

xota vdd 0 column vref bias_n bias_p bias_cn bias_cp reset sample power_down gate_bus urbisk_ota

.control
save i(vgate_bus)
* Keep the sweep within 0.4 V to 0.6 V. Above 0.6 V at ss and -20 C the pair
* gives f1 more than its sinks take, so f1, x1 and y1 rest on leakage alone
* and the operating point needs the transient fallback.
dc vcolumn 0.40 0.60 0.5m
meas dc column_zero when i(vgate_bus)=0
let offset_mv = 1000*(column_zero - 0.45)
let slope = -deriv(i(vgate_bus))
meas dc slope_zero find slope at=column_zero
let transconductance_us = 1e6*slope_zero
echo "offset_mv = $&offset_mv"
echo "transconductance_us = $&transconductance_us"
.endc
.end
