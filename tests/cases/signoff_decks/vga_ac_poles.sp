vga_ac: differential gain of 1.4 code/63 with one pole, 50 GHz except at codes 10, 20 and 40
.param first_ghz=30 second_ghz=35 cload=10f
vsup vdd 0 0.7

vg0 gain0 0 0
vg1 gain1 0 0
vg2 gain2 0 0
vg3 gain3 0 0
vg4 gain4 0 0
vg5 gain5 0 0
bword word 0 v={(v(gain0) + 2*v(gain1) + 4*v(gain2) + 8*v(gain3) + 16*v(gain4) + 32*v(gain5))/v(vdd)}
bcp vcp 0 v={0.5 + 1m*v(word)}
bcn vcn 0 v={0.5 - 1m*v(word)}

* pole in GHz, code 10 below the 12 dB span
bpole pole 0 v={abs(v(word) - 20) < 0.5 ? first_ghz : abs(v(word) - 40) < 0.5 ? second_ghz : abs(v(word) - 10) < 0.5 ? 10 : 50}

vtp inp 0 dc 0 ac 0.5
vtn inn 0 dc 0 ac -0.5
bgp 0 outp i={1.4*v(word)/63*2*pi*v(pole)*1e9*cload*v(inp)}
bgn 0 outn i={1.4*v(word)/63*2*pi*v(pole)*1e9*cload*v(inn)}
blp outp 0 i={2*pi*v(pole)*1e9*cload*v(outp)}
bln outn 0 i={2*pi*v(pole)*1e9*cload*v(outn)}
cp outp 0 {cload}
cn outn 0 {cload}
rp outp 0 1g
rn outn 0 1g

.control
* a node named code, bit, k, level or vs would shadow these vectors after op and ac
set wr_singlescale
set wr_vecnames
let vs = @vsup[dc]
let code = 1
while code < 64
  let bit = code
  let k = 0
  while k < 6
    let level = vs * (bit - 2 * floor(bit / 2))
    alter vg$&k dc = $&level
    let bit = floor(bit / 2)
    let k = k + 1
  end
  op
  echo code $&code vcp $&v(vcp) vcn $&v(vcn)
  ac dec 40 1e8 1e11
  set number = "$&code"
  wrdata vga_ac_{$number}.txt v(outp) v(outn) v(inp) v(inn)
  setplot const
  let code = code + 1
end
.endc
.end
