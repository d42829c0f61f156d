noise: closed reset loop at its settled point, dark and full scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include column_setup.spice

* row 0 in reset, the other rows unselected with their reset gates open and stepped
vpower_down power_down 0 0
vstandby standby 0 0
vreset reset 0 {vdd}
vsample sample 0 0
vsel sel0 0 {vdd}
vrge_b rge_b0 0 0
vrge rge0 0 {vdd}
xcolumn vdd 0 vref iref power_down standby reset sample
+ sel0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rge_b0 vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic vdd_logic
+ rge0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ diode0 diode1 diode2 diode3 diode4 diode5 diode6 diode7 diode8 diode9 diode10 diode11 diode12 diode13 diode14 diode15
+ out urbisk_column

* zero-valued probes, each driving its node
idiode_probe 0 diode0 dc 0 ac 1
ifollower_probe 0 xcolumn.xarray.xpixel0.follower dc 0 ac 0

* k times the follower source, so that v(diode0, coupled) is the stored charge over C_sum
.param coupling=0
ecoupled coupled 0 xcolumn.xarray.xpixel0.follower 0 {coupling}

.control
set wr_vecnames
set wr_singlescale
* well above the loop crossover and below the corners of the terminal resistances
set above = 1g
* well inside the loop bandwidth
set inside = 1k
* urbisk.noise fails the figure if the last decade adds 5% or more
set upper = 10g
set point = dark
foreach current 0 $&full_scale
  alterparam iph0 = $current
  reset
  op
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
  set point = full
end
.endc
.end
