vga_split: bandwidth against the quad current split, with and without re
.include ../circuits/vga.sp
.include ../circuits/vga_dac.sp
.include ../circuits/ctle.sp
.include ../circuits/dfe_summer.sp

vsup vdd 0 {vdd}

* the vga with a resistor re in each quad source, otherwise the same as circuits/vga.sp
.subckt vga_re inp inn outp outn vcp vcn ibias vdd vss rg=11 re=56
.param jarea=1.458e-15 jper=108n
Nbias ibias ibias vss vss nmos_lvt l=20n nfin=2 asej={2*jarea} adej={2*jarea} psej={2*jper} pdej={2*jper}
Ntail tail ibias vss vss nmos_lvt l=20n nfin=185 asej={185*jarea} adej={185*jarea} psej={185*jper} pdej={185*jper}
Nsp a inp tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nsn b inn tail vss nmos_lvt l=20n nfin=200 asej={200*jarea} adej={200*jarea} psej={200*jper} pdej={200*jper}
Nqa1 outn ga1 sa1 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqa2 outp ga2 sa2 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb1 outp gb1 sb1 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Nqb2 outn gb2 sb2 vss nmos_lvt l=20n nfin=192 asej={192*jarea} adej={192*jarea} psej={192*jper} pdej={192*jper}
Rga1 vcp ga1 {rg*res_scale}
Rga2 vcn ga2 {rg*res_scale}
Rgb1 vcp gb1 {rg*res_scale}
Rgb2 vcn gb2 {rg*res_scale}
* 56 ohm: 55 mV at ss with the whole side current in one resistor
Rea1 a sa1 {re*res_scale}
Rea2 a sa2 {re*res_scale}
Reb1 b sb1 {re*res_scale}
Reb2 b sb2 {re*res_scale}
Rlp vdd outp {190*res_scale}
Rln vdd outn {190*res_scale}
Cw_tail tail vss {wire_ff*1f*wire_scale*cap_scale}
Cw_a a vss {wire_ff*1f*wire_scale*cap_scale}
Cw_b b vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa1 sa1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sa2 sa2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb1 sb1 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_sb2 sb2 vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outp outp vss {wire_ff*1f*wire_scale*cap_scale}
Cw_outn outn vss {wire_ff*1f*wire_scale*cap_scale}
.ends vga_re

* the gain dac at code 0 only gives the quad's common mode
idac vdd ibd 20u
xdac 0 0 0 0 0 0 dcp dcn ibd vdd 0 vga_dac

* quad control pair, set about that common mode by the loop below
vqp vcp 0 0.5
vqn vcn 0 0.5

* two chains as in vga_ac, each driven by the ctle at its lowest boost and loaded by both summers
.subckt split_chain inp inn outp outn vdd
ictle vdd ibc 20u
vtp tp 0 dc 0.55 ac 0.5
vtn tn 0 dc 0.55 ac -0.5
xctle tp tn inp inn 0 0 0 ibc vdd 0 ctle
isume vdd ibse 20u
isumo vdd ibso 20u
xsume outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sep sen ibse vdd 0 dfe_summer
xsumo outp outn 0 vdd 0 vdd tap0 tap0 tap0 tap0 sop son ibso vdd 0 dfe_summer
* vga outputs to both summers, the lane's long-net estimate of 17 um at 0.2 fF/um
clp outp 0 {3.4*1f*wire_scale*cap_scale}
cln outn 0 {3.4*1f*wire_scale*cap_scale}
.ends split_chain

xchain inp inn outp outn vdd split_chain
ivga vdd ibv 20u
xvga inp inn outp outn vcp vcn ibv vdd 0 vga
xchain_re inp_re inn_re outp_re outn_re vdd split_chain
ivga_re vdd ibv_re 20u
xvga_re inp_re inn_re outp_re outn_re vcp vcn ibv_re vdd 0 vga_re

.control
* cases: gate resistance as rg*gm at balance (0 keeps the circuit's estimate), and the second chain's re as a fraction of 56 ohm
compose case_rggm values 0 0 0.25 1 4
compose case_re values 1 0.5 1 1 1
compose deltas values 0.01 0.02 0.04 0.06 0.08 0.1 0.12 0.15 0.18 0.22 0.26 0.3

* vectors kept across analyses must be made in the const plot
op
let level = (v(dcp) + v(dcn)) / 2
set vcm_text = "$&level"
set rg_text = "$&@r.xvga.rga1[resistance]"
set re_text = "$&@r.xvga_re.rea1[resistance]"
setplot const
let vcm = $vcm_text
let rg_plan = $rg_text
let re_study = $re_text
alter vqp dc = $&vcm
alter vqn dc = $&vcm
op
set gm_text = "$&@n.xvga.nqa1[gm]"
setplot const
let gm_bal = $gm_text
let gm_ms = gm_bal * 1e3
echo balance vcm $&vcm gm_ms $&gm_ms rg_plan $&rg_plan re_study $&re_study
echo gm_balance_ms = $&gm_ms

let case = 0
while case < length(case_rggm)
  let rg_case = rg_plan
  if case_rggm[case] > 0
    let rg_case = case_rggm[case] / gm_bal
  end
  let re_case = re_study * case_re[case]
  alter r.xvga.rga1 = $&rg_case
  alter r.xvga.rga2 = $&rg_case
  alter r.xvga.rgb1 = $&rg_case
  alter r.xvga.rgb2 = $&rg_case
  alter r.xvga_re.rga1 = $&rg_case
  alter r.xvga_re.rga2 = $&rg_case
  alter r.xvga_re.rgb1 = $&rg_case
  alter r.xvga_re.rgb2 = $&rg_case
  alter r.xvga_re.rea1 = $&re_case
  alter r.xvga_re.rea2 = $&re_case
  alter r.xvga_re.reb1 = $&re_case
  alter r.xvga_re.reb2 = $&re_case
  let rggm = rg_case * gm_bal

  let step = 0
  while step < length(deltas)
    let vpos = vcm + deltas[step] / 2
    let vneg = vcm - deltas[step] / 2
    alter vqp dc = $&vpos
    alter vqn dc = $&vneg

    * stack of the side whose current goes to outn, as in the headroom budget
    op
    let split = @n.xvga.nqa1[ids] / (@n.xvga.nqa1[ids] + @n.xvga.nqa2[ids])
    let tail = v(xvga.tail) * 1e3
    let pair = (v(xvga.a) - v(xvga.tail)) * 1e3
    let quad = (v(outn) - v(xvga.a)) * 1e3
    let load = (v(vdd) - v(outn)) * 1e3
    set dc_values = "split $&split tail_vds_mv $&tail pair_vds_mv $&pair re_drop_mv 0 quad_vds_mv $&quad load_drop_mv $&load"
    let split = @n.xvga_re.nqa1[ids] / (@n.xvga_re.nqa1[ids] + @n.xvga_re.nqa2[ids])
    let tail = v(xvga_re.tail) * 1e3
    let pair = (v(xvga_re.a) - v(xvga_re.tail)) * 1e3
    let drop = (v(xvga_re.sa1) - v(xvga_re.a)) * 1e3
    let quad = (v(outn_re) - v(xvga_re.sa1)) * 1e3
    let load = (v(vdd) - v(outn_re)) * 1e3
    set dc_values_re = "split $&split tail_vds_mv $&tail pair_vds_mv $&pair re_drop_mv $&drop quad_vds_mv $&quad load_drop_mv $&load"

    ac dec 40 1e8 1e11
    let g = vdb(outp, outn) - vdb(inp, inn)
    let g_re = vdb(outp_re, outn_re) - vdb(inp_re, inn_re)
    meas ac g_lf find g at=1e8
    meas ac g_lf_re find g_re at=1e8
    let level = g_lf - 3
    let level_re = g_lf_re - 3
    let f_3db = 0
    let f_3db_re = 0
    meas ac f_3db when g=level fall=1
    meas ac f_3db_re when g_re=level_re fall=1
    let bw = f_3db / 1e9
    let bw_re = f_3db_re / 1e9
    set ac_values = "gain_db $&g_lf bw_ghz $&bw"
    set ac_values_re = "gain_db $&g_lf_re bw_ghz $&bw_re"
    setplot const

    let delta = deltas[step]
    if case_re[case] = 1
      echo split_row rg_ohm $&rg_case rggm $&rggm re_ohm 0 delta $&delta $dc_values $ac_values
    end
    echo split_row rg_ohm $&rg_case rggm $&rggm re_ohm $&re_case delta $&delta $dc_values_re $ac_values_re
    let step = step + 1
  end
  let case = case + 1
end
.endc
.end
