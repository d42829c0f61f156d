pixel_step: the reset-gate step of one pixel and its coupling into the photodiode
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/netlists/urbisk_pixel.spice
.param vdd=1.8
.option gmin=1e-18

* Shunt the two nodes that have no DC path, the plate between the two halves
* of C_s and the unselected follower. Without them the operating point is
* singular.
rstep_plate xpixel.step_plate 0 1e15
rfollower xpixel.follower 0 1e15

vvdd vdd 0 {vdd}
vcolumn column 0 0.45
vgate_bus gate_bus 0 1.35
vsel sel 0 0

* M4 opens at 10 ns and rge falls 1 ns later, as at the end of a reset
vrge_b rge_b 0 pwl(0 0 10n 0 10.1n {vdd})
vrge rge 0 pwl(0 {vdd} 11n {vdd} 11.1n 0)

* photodiode model
cphotodiode diode 0 10f

xpixel vdd 0 diode rg sel rge_b column gate_bus rge urbisk_pixel

.control
save v(rg) v(diode) v(vdd)
tran 10p 20n
meas tran rg_before find v(rg) at=10.95n
meas tran rg_after find v(rg) at=16n
meas tran diode_before find v(diode) at=10.95n
meas tran diode_after find v(diode) at=16n
meas tran supply find v(vdd) at=16n
let rg_step = rg_before - rg_after
let coupling = 100*(diode_before - diode_after)/rg_step
echo "supply_v = $&supply"
echo "rg_before_v = $&rg_before"
echo "rg_step_v = $&rg_step"
echo "coupling_pct = $&coupling"
.endc
.end
