* Rolvane trim resistor alone: R(code) against the designed table of its units

.param vdd=1.8
Vdd vdd 0 {vdd}

* RS's own current in the reference, half of the core's 25 uA
Irs 0 rs 12.5u

* trim pins at the corner's supply or ground
.param code=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}
Etie0 t0 0 vdd 0 {bit0}
Etie1 t1 0 vdd 0 {bit1}
Etie2 t2 0 vdd 0 {bit2}
Etie3 t3 0 vdd 0 {bit3}
Etie4 t4 0 vdd 0 {bit4}
Xdut rs 0 t0 t1 t2 t3 t4 rolvane_trim

.control
let resistance = vector(32) * 0
let units = vector(32) * 0

* every code, with its resistance in units as designed
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let resistance[code] = v(rs) / 12.5u
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let b4 = floor(code / 16)
  let units[code] = 12.5 + 4 * (1 - b4) + 2 * (1 - b3) + (1 - b2) + 0.5 * (1 - b1) + 0.25 * (1 - b0)
  let code = code + 1
end

* Code 0 has every switch open, so the ratio to it cancels the corner's
* sheet resistance and leaves the switches and the wiring.
let deviation = 100 * abs(resistance / resistance[0] * units[0] / units - 1)
let table_dev_pct = vecmax(deviation)
let r0_kohm = resistance[0] / 1000
let r31_kohm = resistance[31] / 1000
print table_dev_pct r0_kohm r31_kohm
.endc
.end
