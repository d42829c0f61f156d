ota: DC sweep of the OTA's output with its column-side load, biases from the bias bank
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include column_cells.spice
.param vdd=1.8
.option gmin=1e-18
* The replica pixel in the OTA holds its diode node at its peak through a
* reset, so the node has no DC path but leakage. A 1e16 ohm rshunt on every
* node stands in for that leakage, and the operating point needs no
* transient fallback at the slow cold corner.
.option rshunt=1e16

.include ota_sweep.spice

.control
* The sign-off's HSPICE mode runs a whole operating point at every point of a
* DC sweep, so each gate-bus level is solved by a few operating points. The
* column moves by Newton steps on the gate-bus current until the zero lies
* within 0.2 mV, and one AC run at 1 mHz then gives both slopes, with the
* column driven in phase and the gate bus in quadrature.
* The sweep runs with gmin at 1e-12 S, which adds under 0.1 % to the output
* conductance at the ceiling and spares each operating point its gmin
* stepping, and the bench's 1e-18 S comes back after it.
option gmin=1e-12
setplot const
let count = floor((sweep_supply_level - 0.8)/10m + 0.5) + 1
let levels = vector(count)*0
let zeros = vector(count)*0
let gains = vector(count)*0
let found = vector(count)*0
let column_level = 0.45
let slope = 0
let lost = 0
let reference_level = 0
let j = 0
* the loop's scalars, made here so that the operating points' plots do not hide them
let gate_level = 0
let tries = 0
let settled = 0
let current = 0
let correction = 0
let output_slope = 0
alter vsweep_column acmag = 1
alter vsweep_gate_bus acmag = 1
alter vsweep_gate_bus acphase = 90
while const.j lt const.count
  let const.gate_level = 0.8 + const.j*10m
  let const.levels[const.j] = const.gate_level
  alter vsweep_gate_bus dc = $&const.gate_level
  * The output conductance is positive, so a level whose current stays
  * negative at every column level leaves every level above it so.
  if const.lost eq 0
    if const.j ge 2
      if const.found[const.j - 1] and const.found[const.j - 2]
        let const.column_level = 2*const.zeros[const.j - 1] - const.zeros[const.j - 2]
      end
    end
    alter vsweep_column dc = $&const.column_level
    if const.slope eq 0
      ac lin 1 1m 1m
      let const.slope = real(i(vsweep_gate_bus))
    end
    let const.tries = 0
    let const.settled = 0
    while const.settled eq 0
      op
      let const.current = i(vsweep_gate_bus)
      let const.reference_level = v(sweep_vref)
      let const.correction = const.current/const.slope
      if abs(const.correction) lt 0.2m
        let const.settled = 1
      else
        let const.column_level = const.column_level - const.correction
        let const.tries = const.tries + 1
        if const.tries gt 5 or const.column_level lt 0.2 or const.column_level gt 0.7
          let const.lost = 1
          let const.settled = 1
        else
          alter vsweep_column dc = $&const.column_level
        end
      end
    end
    if const.lost eq 0
      ac lin 1 1m 1m
      let const.slope = real(i(vsweep_gate_bus))
      let const.output_slope = imag(i(vsweep_gate_bus))
      let const.zeros[const.j] = const.column_level - const.current/const.slope
      let const.gains[const.j] = abs(const.slope/const.output_slope)
      let const.found[const.j] = 1
    end
  end
  let const.j = const.j + 1
end
alter vsweep_column acmag = 0
alter vsweep_gate_bus acmag = 0
option gmin=1e-18

* ceiling, the highest level at which the OTA's own gain is at least 200
setplot const
let passing = found*(gains ge 200)
let ceiling = vecmax(levels*passing)
let at_1v2 = found*(abs(levels - 1.2) lt 1m)
if vecmax(at_1v2) gt 0
  let gain_1v2_db = db(vecmax(gains*at_1v2))
  echo "gain_1v2_db = $&gain_1v2_db"
end
if ceiling gt 0
  let gain_ceiling_db = db(vecmax(gains*(abs(levels - ceiling) lt 1m)))
  echo "ceiling_v = $&ceiling"
  echo "gain_ceiling_db = $&gain_ceiling_db"
  * worst offset by magnitude from 1.0 V to the ceiling, with its sign
  let inside = found*(levels gt 1.0 - 1m)*(levels lt ceiling + 1m)
  let error = (zeros - reference_level)*inside
  let offset_mv = 1000*vecmax(error)
  if abs(vecmin(error)) gt vecmax(error)
    let offset_mv = 1000*vecmin(error)
  end
  echo "offset_mv = $&offset_mv"
else
  echo "ota: no gate-bus level from 0.8 V to VDD has a gain of 200"
end

* the sweep's levels for the datasheet
set wr_singlescale
set wr_vecnames
setplot new
let gate_bus = const.levels
let column_zero = const.zeros
let gain = const.gains
setscale gate_bus
wrdata ota_gain.txt column_zero gain
.endc
.end
