noise: closed reset loop at the end-of-reset point, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param discharge=0
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* Row 0 runs a signal-mode row. The loop is closed at t=0, so the operating
* point is the closed loop. It opens at 0.2 us with the row's step, the
* photodiode is discharged from 0.6 us at full scale, and the reset that is
* judged runs from 3.25 us to 5.25 us. The other rows stay unselected with
* their reset gates open and stepped.
vpower_down power_down 0 0
vstandby standby 0 0
vreset reset 0 pwl(0 {vdd} 0.25u {vdd} 0.2502u 0 3.2u 0 3.2002u {vdd})
vsample sample 0 pwl(0 0 2.2u 0 2.2002u {vdd} 3.2u {vdd} 3.2002u 0)
vsel sel0 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0 2.05u 0 2.0502u {vdd})
vrge_b rge_b0 0 pwl(0 0 0.2u 0 0.2002u {vdd} 3.25u {vdd} 3.2502u 0)
vrge rge0 0 pwl(0 {vdd} 0.2u {vdd} 0.2002u 0 3.3u 0 3.3002u {vdd})
idischarge0 diode0 0 pwl(0 0 0.6u 0 0.601u {discharge} 1.6u {discharge} 1.601u 0)
xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ rge0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

* The reset gates of rows 1 to 15 are held by leakage alone while M4 is open.
rshunt_rg1 xcolumn.xarray.rg1 0 1e15
rshunt_rg2 xcolumn.xarray.rg2 0 1e15
rshunt_rg3 xcolumn.xarray.rg3 0 1e15
rshunt_rg4 xcolumn.xarray.rg4 0 1e15
rshunt_rg5 xcolumn.xarray.rg5 0 1e15
rshunt_rg6 xcolumn.xarray.rg6 0 1e15
rshunt_rg7 xcolumn.xarray.rg7 0 1e15
rshunt_rg8 xcolumn.xarray.rg8 0 1e15
rshunt_rg9 xcolumn.xarray.rg9 0 1e15
rshunt_rg10 xcolumn.xarray.rg10 0 1e15
rshunt_rg11 xcolumn.xarray.rg11 0 1e15
rshunt_rg12 xcolumn.xarray.rg12 0 1e15
rshunt_rg13 xcolumn.xarray.rg13 0 1e15
rshunt_rg14 xcolumn.xarray.rg14 0 1e15
rshunt_rg15 xcolumn.xarray.rg15 0 1e15

* zero-valued probes, each driving its node
idiode_probe 0 diode0 dc 0 ac 1
ifollower_probe 0 xcolumn.xarray.xpixel0.follower dc 0 ac 0

* k times the follower source, so that v(diode0, coupled) is the stored charge over C_sum
.param coupling=0
ecoupled coupled 0 xcolumn.xarray.xpixel0.follower 0 {coupling}

.control
* the search's scalars, in the constants so that each operating point sees them
setplot const
let target = 0
let dark_current = 0
let current_low = 0
let gate_source_low = 0
let slope = 0
let m1_current = 0
let photocurrent = 0
let mismatch = 0
let tries = 0
let floor = 0
set wr_vecnames
set wr_singlescale
* well above the loop crossover and below the corners of the terminal resistances
set above = 1g
* well inside the loop bandwidth
set inside = 1k
* urbisk.noise fails the figure if the last decade adds 5% or more
set upper = 10g

* C_sum from a 1 GHz drive at the photodiode, where the follower no longer
* follows. The full-scale discharge was set on a 15.5 fF node, so scale it
* to reach the same depth on the drawn node.
alter idiode_probe acmag = 1
ac lin 1 $above $above
let csum = 1/(2*pi*1e9*abs(v(diode0)))
let discharge = 3.5n*real(csum)/15.5f
* The reset as the column runs it, from the step alone at dark (about 20 mV
* below) and from about 0.3 V below at full scale.
set discharges = ( 0 $&discharge )
set points = ( dark full )
set index = 1
foreach current 0 $&full_scale
  set point = $points[$index]
  alterparam discharge = $discharges[$index]
  let next = $index + 1
  set index = "$&next"
  alterparam iph0 = $current
  alter idiode_probe acmag = 0
  reset
  tran 2n 5.25u
  meas tran level find v(diode0) at=0
  meas tran start find v(diode0) at=3.25u
  meas tran rg_end find v(xcolumn.xarray.rg0) at=5.249u
  meas tran diode_end find v(diode0) at=5.249u
  let depth = 1000*(level - start)
  echo "start_{$point}_mv = $&depth"
  echo "rg_end_{$point}_v = $&rg_end"
  alterparam discharge = 0

* M1's current at the end of reset, from node voltages alone, since the
* sign-off renumbers M1 in an extracted pixel. Its subthreshold law in the
* gate-source voltage is taken from two operating points a decade apart and
* read at the voltage that the reset left. The operating point is then moved
* by the photocurrent until M1 has that voltage again. The photocurrent is
* not taken below zero, so a reset that leaves M1 under the dark current (a
* dark pixel that rg still lifts through C_f, or a photodiode left above its
* level) is judged with the dark current alone, and m1_match shows how far
* M1's gate-source voltage then stands above the reset's.
  let const.target = rg_end - diode_end
  alterparam iph0 = 3p
  reset
  op
  let const.dark_current = @bdark0[i]
  let const.current_low = 3p + const.dark_current
  let const.gate_source_low = v(xcolumn.xarray.rg0) - v(diode0)
  alterparam iph0 = 30p
  reset
  op
  let const.slope = (v(xcolumn.xarray.rg0) - v(diode0) - const.gate_source_low)/log10((30p + const.dark_current)/const.current_low)
  let const.m1_current = const.current_low*10^((const.target - const.gate_source_low)/const.slope)
  let const.photocurrent = const.m1_current - const.dark_current
  let const.mismatch = 1
  let const.tries = 0
  let const.floor = 0
  while const.tries lt 8 and abs(const.mismatch) gt 20u and const.floor eq 0
    if const.photocurrent lt 0
      let const.photocurrent = 0
      let const.floor = 1
    end
    alterparam iph0 = $&const.photocurrent
    reset
    op
    let const.mismatch = v(xcolumn.xarray.rg0) - v(diode0) - const.target
    if const.floor eq 0
      let const.photocurrent = const.photocurrent + const.m1_current*(1 - 10^(const.mismatch/const.slope))
    end
    let const.tries = const.tries + 1
  end
  if const.floor eq 1
    echo "noise: the reset leaves M1 under the dark current at the $point point, so the point takes the dark current alone"
  end
  let m1_current_pa = 1e12*const.m1_current
  let slope_mv = 1000*const.slope
  let match_mv = 1000*const.mismatch
  let photocurrent_pa = 1e12*@iphoto0[dc]
  echo "m1_current_{$point}_pa = $&m1_current_pa"
  echo "m1_slope_{$point}_mv = $&slope_mv"
  echo "m1_match_{$point}_mv = $&match_mv"
  echo "photocurrent_{$point}_pa = $&photocurrent_pa"
  let level = v(diode0)
  echo "level_{$point}_v = $&level"

* follower drive, the node's charge held
  alter idiode_probe acmag = 0
  alter ifollower_probe acmag = 1
  ac lin 1 $above $above
  let diode = v(diode0)
  let follower = v(xcolumn.xarray.xpixel0.follower)
  print frequency diode follower > drive_follower_{$point}.txt
  let k = real(diode/follower)
  set k = $&k

* diode drive
  alter idiode_probe acmag = 1
  alter ifollower_probe acmag = 0
  ac lin 1 $above $above
  let current = @idiode_probe[acmag]
  let diode = v(diode0)
  let follower = v(xcolumn.xarray.xpixel0.follower)
  print frequency current diode follower > drive_diode_{$point}.txt

* estimate, then plain v(diode0)
  alterparam coupling = $k
  reset
  noise v(diode0, coupled) idiode_probe dec 20 1 $upper 1
  print all > devices_{$point}.txt
  setplot previous
  wrdata noise_{$point}.txt onoise_spectrum
  noise v(diode0) idiode_probe dec 20 1 $upper
  setplot previous
  wrdata plain_{$point}.txt onoise_spectrum

* vref drive for the read check
  alter idiode_probe acmag = 0
  alter vreference acmag = 1
  ac lin 1 $inside $inside
  let diode = v(diode0)
  let follower = v(xcolumn.xarray.xpixel0.follower)
  let coupled = v(coupled)
  let column = v(xcolumn.column)
  let reference = v(vref)
  print frequency diode follower coupled column reference > drive_vref_{$point}.txt
  alter vreference acmag = 0
  alterparam coupling = 0
end
.endc
.end
