junction geometry: drain capacitance per fin of nmos_lvt and pmos_lvt with and without asej, adej, psej, pdej

* junction per fin: fin pitch 27 nm by contacted gate pitch 54 nm with both 54 nm walls
* (ASAP7 PDK Design Rule Manual, Sections 3.3 and 3.4)
* the kit's cards set no cjs or cjsws, so BSIM-CMG's defaults (5e-4 F/m2, 5e-10 F/m) apply
.param jarea=1.458e-15 jper=108n jarea_shared=0.729e-15 jper_shared=54n

Vdd vdd 0 {vdd}
Vgn gon 0 {vdd}
Vgp gop 0 0

* nmos, drain at half rail, off and on, 1 and 10 fins, bare and with geometry
Vn1f dn1f 0 dc {vdd/2} ac 1
Nn1f dn1f 0 0 0 nmos_lvt l=20n nfin=1
Vn10f dn10f 0 dc {vdd/2} ac 1
Nn10f dn10f 0 0 0 nmos_lvt l=20n nfin=10
Vn1n dn1n 0 dc {vdd/2} ac 1
Nn1n dn1n gon 0 0 nmos_lvt l=20n nfin=1
Vn10n dn10n 0 dc {vdd/2} ac 1
Nn10n dn10n gon 0 0 nmos_lvt l=20n nfin=10
Vn1fj dn1fj 0 dc {vdd/2} ac 1
Nn1fj dn1fj 0 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Vn10fj dn10fj 0 dc {vdd/2} ac 1
Nn10fj dn10fj 0 0 0 nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Vn1nj dn1nj 0 dc {vdd/2} ac 1
Nn1nj dn1nj gon 0 0 nmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Vn10nj dn10nj 0 dc {vdd/2} ac 1
Nn10nj dn10nj gon 0 0 nmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}

* pmos, the same set from the rail
Vp1f dp1f 0 dc {vdd/2} ac 1
Np1f dp1f vdd vdd vdd pmos_lvt l=20n nfin=1
Vp10f dp10f 0 dc {vdd/2} ac 1
Np10f dp10f vdd vdd vdd pmos_lvt l=20n nfin=10
Vp1n dp1n 0 dc {vdd/2} ac 1
Np1n dp1n gop vdd vdd pmos_lvt l=20n nfin=1
Vp10n dp10n 0 dc {vdd/2} ac 1
Np10n dp10n gop vdd vdd pmos_lvt l=20n nfin=10
Vp1fj dp1fj 0 dc {vdd/2} ac 1
Np1fj dp1fj vdd vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Vp10fj dp10fj 0 dc {vdd/2} ac 1
Np10fj dp10fj vdd vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}
Vp1nj dp1nj 0 dc {vdd/2} ac 1
Np1nj dp1nj gop vdd vdd pmos_lvt l=20n nfin=1 asej={jarea} adej={jarea} psej={jper} pdej={jper}
Vp10nj dp10nj 0 dc {vdd/2} ac 1
Np10nj dp10nj gop vdd vdd pmos_lvt l=20n nfin=10 asej={10*jarea} adej={10*jarea} psej={10*jper} pdej={10*jper}

.control
set noaskquit
ac lin 1 1g 1g
let w = 2*pi*1e9
foreach dev n1f n10f n1n n10n n1fj n10fj n1nj n10nj p1f p10f p1n p10n p1fj p10fj p1nj p10nj
  let c_$dev = -imag(i(v$dev))/w
end

* drain capacitance per fin in fF, from the 1-fin and the 10-fin device
let nmos_off_bare_1 = c_n1f*1e15
let nmos_off_bare_10 = c_n10f*1e15/10
let nmos_off_geom_1 = c_n1fj*1e15
let nmos_off_geom_10 = c_n10fj*1e15/10
let nmos_on_bare_1 = c_n1n*1e15
let nmos_on_bare_10 = c_n10n*1e15/10
let nmos_on_geom_1 = c_n1nj*1e15
let nmos_on_geom_10 = c_n10nj*1e15/10
let pmos_off_bare_1 = c_p1f*1e15
let pmos_off_bare_10 = c_p10f*1e15/10
let pmos_off_geom_1 = c_p1fj*1e15
let pmos_off_geom_10 = c_p10fj*1e15/10
let pmos_on_bare_1 = c_p1n*1e15
let pmos_on_bare_10 = c_p10n*1e15/10
let pmos_on_geom_1 = c_p1nj*1e15
let pmos_on_geom_10 = c_p10nj*1e15/10

* the junction's own share per fin, which must show that the instance parameters took effect
let junction_nmos_off_ff = nmos_off_geom_10 - nmos_off_bare_10
let junction_nmos_on_ff = nmos_on_geom_10 - nmos_on_bare_10
let junction_pmos_off_ff = pmos_off_geom_10 - pmos_off_bare_10
let junction_pmos_on_ff = pmos_on_geom_10 - pmos_on_bare_10

print nmos_off_bare_1
print nmos_off_bare_10
print nmos_off_geom_1
print nmos_off_geom_10
print nmos_on_bare_1
print nmos_on_bare_10
print nmos_on_geom_1
print nmos_on_geom_10
print pmos_off_bare_1
print pmos_off_bare_10
print pmos_off_geom_1
print pmos_off_geom_10
print pmos_on_bare_1
print pmos_on_bare_10
print pmos_on_geom_1
print pmos_on_geom_10
print junction_nmos_off_ff
print junction_nmos_on_ff
print junction_pmos_off_ff
print junction_pmos_on_ff

* 0.02 fF a fin is well under the 0.05 fF that the defaults give
let short = 0
if junction_nmos_off_ff < 0.02 | junction_nmos_on_ff < 0.02 | junction_pmos_off_ff < 0.02 | junction_pmos_on_ff < 0.02
  let short = 1
end
if short > 0
  echo "error: the junction geometry added less than 0.02 fF a fin"
  quit 1
end
quit
.endc
.end
