* gs_cap bank capacitance at the trim carries
.include spice/gs_cap.sp

* The bank under test is released and the other clamped. rst holds both banks' trim latches
* transparent, so the DC trim sources reach the switches at once.
Vvdd vdd 0 {vdd}
Vrst rst 0 {vdd}
Vph ph 0 {vdd}
Vphb phb 0 0
Vt6 t6 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0

* Each ramp node sits at half the threshold through its own source. The clamped bank's source
* carries no current, because its clamp holds it at 0 V through a source at 0 V.
Vsensea va 0 dc 0 ac 0
Vsenseb vb 0 dc 0 ac 0
XDUT vdd 0 ich ph phb rst t6 t5 t4 t3 t2 t1 t0 va vb gs_cap

.control
set noaskquit
let supply = @vvdd[dc]
let bias = 0.23
let omega = 2 * pi * 100k

* capacitance of each bank at the codes either side of each carry, and at 0 and 127 for the LSB
* bank 1 is A and bank 0 is B
foreach bank 1 0
  let on_a = $bank
  let ph_level = supply * on_a
  let phb_level = supply * (1 - on_a)
  let bias_a = bias * on_a
  let bias_b = bias * (1 - on_a)
  alter @vph[dc] = $&ph_level
  alter @vphb[dc] = $&phb_level
  alter @vsensea[dc] = $&bias_a
  alter @vsenseb[dc] = $&bias_b
  alter @vsensea[acmag] = $&on_a
  let ac_b = 1 - on_a
  alter @vsenseb[acmag] = $&ac_b
  foreach code 0 31 32 63 64 95 96 127
    foreach bit 6 5 4 3 2 1 0
      let weight = 2^$bit
      let level = supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
      alter @vt{$bit}[dc] = $&level
    end
    ac lin 1 100k 100k
    let farads = -imag(on_a * i(vsensea) + (1 - on_a) * i(vsenseb)) / omega
    let value = farads
    set cap_{$bank}_{$code} = "$&value"
    destroy
  end
end

* step error of each carry in LSB, worst of both banks
let lsb_a = ($cap_1_127 - $cap_1_0) / 127
let lsb_b = ($cap_0_127 - $cap_0_0) / 127
let errors = vector(6)
let errors[0] = abs(($cap_1_32 - $cap_1_31) / lsb_a - 1)
let errors[1] = abs(($cap_1_64 - $cap_1_63) / lsb_a - 1)
let errors[2] = abs(($cap_1_96 - $cap_1_95) / lsb_a - 1)
let errors[3] = abs(($cap_0_32 - $cap_0_31) / lsb_b - 1)
let errors[4] = abs(($cap_0_64 - $cap_0_63) / lsb_b - 1)
let errors[5] = abs(($cap_0_96 - $cap_0_95) / lsb_b - 1)
let worst = vecmax(errors)
let lsb_a_ff = lsb_a * 1e15
let lsb_b_ff = lsb_b * 1e15
let c64_a_pf = $cap_1_64 * 1e12
let c64_b_pf = $cap_0_64 * 1e12
echo "lsb_a_ff = $&lsb_a_ff"
echo "lsb_b_ff = $&lsb_b_ff"
echo "c64_a_pf = $&c64_a_pf"
echo "c64_b_pf = $&c64_b_pf"
echo "carry_err_lsb = $&worst"
.endc
.end
