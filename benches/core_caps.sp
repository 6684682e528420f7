* ==== core_caps.sp      baseband capacitance matrix of the core ====

.include ../cells/npf_core.spice

* ------------------------------------------------------------------------------
* Pins
* ------------------------------------------------------------------------------
* Every pin is held, the clamps empty the gates and the transconductors have
* no supply, so the eight baseband nets see only capacitance. Each net is
* driven in turn and the currents into all eight give one row of the matrix.

Venb     enb      0        {vdd}
Vpreb    preb     0        {vdd}
Vvddg    vddg     0        0
Vvgb     vgb      0        0
Vvcm     vcm      0        0
Vpre     pre      0        0
Vinp     in_p     0        0
Vinn     in_n     0        0
Vlo1     lo1      0        0
Vlo2     lo2      0        0
Vlo3     lo3      0        0
Vlo4     lo4      0        0
Vloc     loc      0        0
Vo1p     o1p      0        0
Vo1m     o1m      0        0
Vo2p     o2p      0        0
Vo2m     o2m      0        0
Vreps    reps     0        0

Vs1ip    s1ip     0        DC 0 AC 0
Vs1im    s1im     0        DC 0 AC 0
Vs1qp    s1qp     0        DC 0 AC 0
Vs1qm    s1qm     0        DC 0 AC 0
Vs2ip    s2ip     0        DC 0 AC 0
Vs2im    s2im     0        DC 0 AC 0
Vs2qp    s2qp     0        DC 0 AC 0
Vs2qm    s2qm     0        DC 0 AC 0

Xdut     0 vddg vgb vcm pre preb enb in_p in_n lo1 lo2 lo3 lo4 loc
+        o1p o1m o2p o2m s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm reps npf_core

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The switch node behind each off switch floats at DC, so a shunt holds it.

.option rshunt = 1e12

.control
let omega = 2*pi*1e6
let total = vector(8)
set pairs = ( s1ip s1im s1qp s1qm s2ip s2im s2qp s2qm )

* C_d from P to M and each net's capacitance to everything but its partner
let k = 0
foreach net $pairs
  alter @v{$net}[acmag] = 1
  ac lin 1 1e6 1e6
  let total[k] = -imag(i(v{$net}))/omega
  alter @v{$net}[acmag] = 0
  destroy all
  let k = k + 1
end

* defined before the runs, because destroy all keeps only these
let cd1i = 0
let cd1q = 0
let cd2i = 0
let cd2q = 0
alter @vs1ip[acmag] = 1
ac lin 1 1e6 1e6
let cd1i = imag(i(vs1im))/omega
destroy all
alter @vs1ip[acmag] = 0
alter @vs1qp[acmag] = 1
ac lin 1 1e6 1e6
let cd1q = imag(i(vs1qm))/omega
destroy all
alter @vs1qp[acmag] = 0
alter @vs2ip[acmag] = 1
ac lin 1 1e6 1e6
let cd2i = imag(i(vs2im))/omega
destroy all
alter @vs2ip[acmag] = 0
alter @vs2qp[acmag] = 1
ac lin 1 1e6 1e6
let cd2q = imag(i(vs2qm))/omega
destroy all
alter @vs2qp[acmag] = 0

let cd = vector(4)
let cd[0] = cd1i
let cd[1] = cd1q
let cd[2] = cd2i
let cd[3] = cd2q
let spread = (vecmax(cd) - vecmin(cd))/mean(cd)*100

* imbalance of the P and M nets of each C_d, partner excluded
let imbalance = 0
let j = 0
while j lt 4
  let side_p = total[2*j] - cd[j]
  let side_m = total[2*j + 1] - cd[j]
  let diff = abs(side_p - side_m)
  if diff gt imbalance
    let imbalance = diff
  end
  let j = j + 1
end

let cd1i_pf = cd1i*1e12
let cd1q_pf = cd1q*1e12
let cd2i_pf = cd2i*1e12
let cd2q_pf = cd2q*1e12
let side_ff = (total[0] - cd1i)*1e15
* rounded to 0.01 fF, so that a balanced schematic prints 0
let imbalance_ff = floor(imbalance*1e17 + 0.5)/100
echo "cd_1i_pf = $&cd1i_pf"
echo "cd_1q_pf = $&cd1q_pf"
echo "cd_2i_pf = $&cd2i_pf"
echo "cd_2q_pf = $&cd2q_pf"
echo "side_1ip_ff = $&side_ff"
echo "cd_spread_pct = $&spread"
echo "pm_imbalance_ff = $&imbalance_ff"
.endc

.end
