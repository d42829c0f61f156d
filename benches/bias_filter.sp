urbisk bias bank, noise of the filtered bias_p line
.param vdd=1.8
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include build/netlists/urbisk_bias.spice

* supply and reference current
vvdd vdd 0 {vdd}
ireference 0 iref dc 0.5u ac 1

* out of standby
vstandby standby 0 0

* stand-in for the reference diode in the sink
xreference bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 L=4 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0 mult=1 m=1

* block under test
xbias vdd 0 iref standby bias_n bias_p bias_cn urbisk_bias

.control
set num_threads=1
op
noise v(bias_p) ireference dec 20 1 100meg 1
setplot noise2
print all

* The kit's resistor is a head and a body in series, each with its own
* noise source, so the resistor's share is the two in quadrature.
let resistor_share = sqrt(onoise_total_r.xbias.xrfilter_p.x0.rbody^2 + onoise_total_r.xbias.xrfilter_p.x0.rhead^2)
let resistor_noise_nv = 1e9*resistor_share
let line_noise_uv = 1e6*onoise_total

* A resistor that makes no noise prints no figure, so that the make target fails.
if resistor_noise_nv > 0
  print resistor_noise_nv
end
print line_noise_uv
.endc
.end
