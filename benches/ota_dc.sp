ota_dc: ota output current against the column level around vref
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlists/urbisk_ota.spice
.param vdd=1.8
* The replica pixel in the OTA holds its diode node at its peak through a
* reset, so the node has no DC path but leakage. A 1e16 ohm rshunt on every
* node stands in for that leakage, and the operating point needs no
* transient fallback at the slow cold corner.
.option rshunt=1e16

vvdd vdd 0 {vdd}
vreset reset 0 {vdd}
vsample sample 0 0
vpower_down power_down 0 0
vref vref 0 0.45
vcolumn column 0 0.45

* bias mirrors as the bias bank draws them, from 0.5 uA as into iref
ibias_p bias_p 0 0.5u
xbias_p_diode bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbias_cn_copy bias_cn bias_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xbias_cn_diode bias_cn bias_cn 0 0 sky130_fd_pr__nfet_01v8 L=10 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 mult=1 m=1

* Hold the gate bus at a level that M1 needs, so that the output current
* can be read from its source. Positive current leaves the ota.
vgate_bus gate_bus 0 1.3

xota vdd 0 column vref bias_p bias_cn reset sample power_down gate_bus urbisk_ota

.control
save i(vgate_bus) v(column)
setplot new
set results = $curplot
* A level without a crossing keeps 1e6, which no limit accepts.
let offsets_mv = 0*vector(3) + 1e6
set levels = ( 1.0 1.3 1.5 )
foreach k 1 2 3
  * Keep the sweep within 50 mV of vref. The output current falls through
  * zero once there, and the pull-up still has room at 1.5 V and ss.
  alter vgate_bus dc = $levels[$k]
  dc vcolumn 0.40 0.50 0.1m
  let current = i(vgate_bus)
  let column = v(column)
  let offset = 1e6
  * the current falls through zero once, so the points above zero come first
  let j = length(current) - mean(current lt 0)*length(current)
  if j gt 0 & j lt length(current)
    let above = current[j - 1]
    let below = current[j]
    if above ge 0 & below lt 0
      let zero = column[j - 1] + (column[j] - column[j - 1])*above/(above - below)
      let offset = 1000*(zero - 0.45)
    end
  end
  set run = $curplot
  setplot $results
  let index = $k - 1
  let offsets_mv[index] = {$run}.offset
end
print offsets_mv
let worst = offsets_mv[0]
foreach k 1 2
  if abs(offsets_mv[$k]) gt abs(worst)
    let worst = offsets_mv[$k]
  end
end
echo "offset_mv = $&worst"
.endc
.end
