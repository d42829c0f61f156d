spread sensitivity: one reset-mode frame with one pixel device moved by its mismatch sigma in each of seven pixels
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.param iph0=0 iph1=0 iph2=0 iph3=0 iph4=0 iph5=0 iph6=0 iph7=0 iph8=0 iph9=0 iph10=0 iph11=0 iph12=0 iph13=0 iph14=0 iph15=0
.option gmin=1e-18

.include reset_frame.spice

* The schematic pixel has no C_f, since the drawn coupling has no kit
* device, so each pixel gets the extracted metal part here. M1's overlap
* supplies the rest.
ccoupling0 xcolumn.xarray.rg0 diode0 0.235f
ccoupling1 xcolumn.xarray.rg1 diode1 0.235f
ccoupling2 xcolumn.xarray.rg2 diode2 0.235f
ccoupling3 xcolumn.xarray.rg3 diode3 0.235f
ccoupling4 xcolumn.xarray.rg4 diode4 0.235f
ccoupling5 xcolumn.xarray.rg5 diode5 0.235f
ccoupling6 xcolumn.xarray.rg6 diode6 0.235f
ccoupling7 xcolumn.xarray.rg7 diode7 0.235f
ccoupling8 xcolumn.xarray.rg8 diode8 0.235f
ccoupling9 xcolumn.xarray.rg9 diode9 0.235f
ccoupling10 xcolumn.xarray.rg10 diode10 0.235f
ccoupling11 xcolumn.xarray.rg11 diode11 0.235f
ccoupling12 xcolumn.xarray.rg12 diode12 0.235f
ccoupling13 xcolumn.xarray.rg13 diode13 0.235f
ccoupling14 xcolumn.xarray.rg14 diode14 0.235f
ccoupling15 xcolumn.xarray.rg15 diode15 0.235f

.control
save v(out) v(strobe)

* Sigmas follow the kit's mismatch law, A / sqrt(W L) with W and L in um,
* at the pixel's drawn sizes. Devices are reached by their schematic names,
* so this deck runs on the schematic only.
let sigma_m1 = 5.456e-3/sqrt(0.42*0.5)
let sigma_m2 = 5.456e-3/sqrt(3*0.5)
let sigma_m3 = 3.356e-3/sqrt(0.84*0.15)
let sigma_m4 = 10.89e-3/sqrt(0.42*0.35)
let sigma_cs = 4.7e-3/sqrt(1.0*1.0)
* wiring has no mismatch in the kit, so C_f moves by 1 %
let sigma_cf = 0.01
set m1 = m.xcolumn.xarray.xpixel1.xm1.msky130_fd_pr__nfet_01v8_lvt
set m2 = m.xcolumn.xarray.xpixel2.xm2.msky130_fd_pr__nfet_01v8_lvt
set m3 = m.xcolumn.xarray.xpixel3.xm3.msky130_fd_pr__nfet_01v8
set m4 = m.xcolumn.xarray.xpixel4.xm4.msky130_fd_pr__pfet_01v8_lvt
set cs_a = c.xcolumn.xarray.xpixel5.xcs_a.c1
set cs_b = c.xcolumn.xarray.xpixel6.xcs_b.c1
set cf = ccoupling7
alter $m1 delvto = $&sigma_m1
alter $m2 delvto = $&sigma_m2
alter $m3 delvto = $&sigma_m3
* a pfet's threshold is negative, so a larger magnitude is a negative shift
let shift_m4 = -sigma_m4
alter $m4 delvto = $&shift_m4
let value = @{$cs_a}[capacitance]*(1 + sigma_cs)
alter $cs_a capacitance = $&value
let value = @{$cs_b}[capacitance]*(1 + sigma_cs)
alter $cs_b capacitance = $&value
let value = @{$cf}[capacitance]*(1 + sigma_cf)
alter $cf capacitance = $&value

tran 10n 86u 0 20n
let level = vector(16)
let j = 0
while j < 16
  let rise = j + 1
  meas tran strobe_out find v(out) when v(strobe)=0.9 rise=$&rise
  let level[j] = strobe_out
  let j = j + 1
end

* pixels 0 and 8 to 15 keep their nominal devices
let reference = (level[0] + level[8] + level[9] + level[10] + level[11] + level[12] + level[13] + level[14] + level[15])/9
let nominal_range_mv = 1000*(vecmax(level[8,15]) - vecmin(level[8,15]))
let m1_mv = 1000*(level[1] - reference)
let m2_mv = 1000*(level[2] - reference)
let m3_mv = 1000*(level[3] - reference)
let m4_mv = 1000*(level[4] - reference)
let cs_a_mv = 1000*(level[5] - reference)
let cs_b_mv = 1000*(level[6] - reference)
let cf_mv = 1000*(level[7] - reference)
let predicted_mv = sqrt(m1_mv^2 + m2_mv^2 + m3_mv^2 + m4_mv^2 + cs_a_mv^2 + cs_b_mv^2)
echo "nominal_range_mv = $&nominal_range_mv"
echo "sigma_m1_mv = $&m1_mv"
echo "sigma_m2_mv = $&m2_mv"
echo "sigma_m3_mv = $&m3_mv"
echo "sigma_m4_mv = $&m4_mv"
echo "sigma_cs_a_mv = $&cs_a_mv"
echo "sigma_cs_b_mv = $&cs_b_mv"
echo "percent_cf_mv = $&cf_mv"
echo "predicted_sigma_mv = $&predicted_mv"
.endc
.end
