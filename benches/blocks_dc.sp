urbisk bias bank, column sink and ota at their dc point
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/netlists/urbisk_bias.spice
.include build/netlists/urbisk_sink.spice
.include build/netlists/urbisk_ota.spice

* supplies and reference current
vvdd vdd 0 {vdd}
iref vdd iref 0.5u

* controls, powered up and in reset
vpower_down power_down 0 0
vreset reset 0 {vdd}
vsample sample 0 0
vref vref 0 0.45

* The gate bus is held at a fixed level so that the ota output current
* can be read from its source. Positive current leaves the ota.
vgate_bus gate_bus 0 1.3
vcolumn column 0 0.45

* blocks under test
xbias vdd 0 iref power_down bias_n bias_p bias_cn bias_cp urbisk_bias
xsink vdd 0 column bias_n power_down urbisk_sink
xota vdd 0 column vref bias_n bias_p bias_cn bias_cp reset sample power_down gate_bus urbisk_ota

.control
set num_threads=1
set width=160
dc vcolumn 0.3 0.6 10m
let sink_na = -i(vcolumn)*1e9
let ota_na = i(vgate_bus)*1e9
print v(column) v(bias_n) v(bias_p) v(bias_cn) v(bias_cp) sink_na ota_na
meas dc column_zero when i(vgate_bus)=0
quit
.endc
.end
