Ring and reference buffers

* Ring drive levels
* The 1 kOhm source stands for a ring stage output (diode load at about 1 mS). At 800 MHz the ring
* swings 0.22 V peak to peak on each side around vdd - 0.12 V, well short of its DC swing of 0.6 V,
* and about 0.3 V in its top band.
.param rsrc=1k
.param cmring={vdd-0.12} ampring=0.11 amptop=0.15
.param cmlow={vdd-0.45} amplow=0.175
.param cmsmall={vdd-0.12} ampsmall=0.05
.param cmwide={vdd-0.3} ampwide=0.3

* Ring swing, 800 MHz, own supply for power
Vsa vsa 0 {vdd}
Vpa spa 0 SIN({cmring} {ampring} 800e6 0 0 0)
Vna sna 0 SIN({cmring} {ampring} 800e6 0 0 180)
Rpa spa ipa {rsrc}
Rna sna ina {rsrc}
Vipa ipa inpa 0
Vina ina inna 0
Xa inpa inna 0 outa vsa 0 buf_d2s
Cla outa 0 30f

* Top-band swing, 1.0 GHz
Vpb spb 0 SIN({cmring} {amptop} 1000e6 0 0 0)
Vnb snb 0 SIN({cmring} {amptop} 1000e6 0 0 180)
Rpb spb inpb {rsrc}
Rnb snb innb {rsrc}
Xb inpb innb 0 outb vdd 0 buf_d2s
Clb outb 0 30f

* Low common mode and small swing, 1.0 GHz
Vpc spc 0 SIN({cmlow} {amplow} 1000e6 0 0 0)
Vnc snc 0 SIN({cmlow} {amplow} 1000e6 0 0 180)
Rpc spc inpc {rsrc}
Rnc snc innc {rsrc}
Xc inpc innc 0 outc vdd 0 buf_d2s
Clc outc 0 30f

* Small swing, 800 MHz
Vpd spd 0 SIN({cmsmall} {ampsmall} 800e6 0 0 0)
Vnd snd 0 SIN({cmsmall} {ampsmall} 800e6 0 0 180)
Rpd spd inpd {rsrc}
Rnd snd innd {rsrc}
Xd inpd innd 0 outd vdd 0 buf_d2s
Cld outd 0 30f

* Wide swing, 800 MHz
Vpe spe 0 SIN({cmwide} {ampwide} 800e6 0 0 0)
Vne sne 0 SIN({cmwide} {ampwide} 800e6 0 0 180)
Rpe spe inpe {rsrc}
Rne sne inne {rsrc}
Xe inpe inne 0 oute vdd 0 buf_d2s
Cle oute 0 30f

* Wide swing, 200 MHz, as in the fourteen-stage ring, with sel14 high
Vpf spf 0 SIN({cmwide} {ampwide} 200e6 0 0 0)
Vnf snf 0 SIN({cmwide} {ampwide} 200e6 0 0 180)
Rpf spf inpf {rsrc}
Rnf snf innf {rsrc}
Xf inpf innf vdd outf vdd 0 buf_d2s
Clf outf 0 30f

* Ring swing, 800 MHz, into the TSPC divide-by-two
Vpg spg 0 SIN({cmring} {ampring} 800e6 0 0 0)
Vng sng 0 SIN({cmring} {ampring} 800e6 0 0 180)
Rpg spg inpg {rsrc}
Rng sng inng {rsrc}
Xg inpg inng 0 outg vdd 0 buf_d2s
Xdivg outg 0 halfg vdd 0 div2
Clg halfg 0 5f

* Reference from a fast 50 Ohm and a slow 500 Ohm source
* The 20 fF loads stand for the PFD clock pins.
Vrf srf 0 PULSE(0 {vdd} 1n 100p 100p 4.9n 10n)
Rrf srf inrf 50
Xrf inrf outrf vdd 0 refbuf
Clrf outrf 0 20f
Vrs srs 0 PULSE(0 {vdd} 1n 300p 300p 4.7n 10n)
Rrs srs inrs 500
Xrs inrs outrs vdd 0 refbuf
Clrs outrs 0 20f

* Supply and run
Vdd vdd 0 {vdd}
.options method=trap
.tran 5p 20n

.control
set num_threads=1
echo "buffers: transient of seven ring-buffer cases and two reference cases"
run

* Read supply and crossing level
meas tran supply find v(vdd) at=1n
let half = supply/2

* Measure delay and duty cycle of each case
* Each output edge is the first one after its input edge, so a delay reads modulo one period.
set cases = ( ring800 top1000 low1000 small800 wide800 wide200 div800 )
set tags = ( a b c d e f g )
let freqs = vector(7)
let freqs[0] = 800e6
let freqs[1] = 1000e6
let freqs[2] = 1000e6
let freqs[3] = 800e6
let freqs[4] = 800e6
let freqs[5] = 200e6
let freqs[6] = 800e6
let index = 0
foreach name $cases
  set tag = $tags[1]
  shift tags
  let f = freqs[index]
  let start = ceil(8e-9*f)/f - 0.1/f
  meas tran in_rise when v(inp{$tag})=v(inn{$tag}) rise=1 td=$&start
  meas tran out_rise when v(out{$tag})=$&half rise=1 td=$&in_rise
  meas tran out_next when v(out{$tag})=$&half rise=2 td=$&in_rise
  meas tran in_fall when v(inp{$tag})=v(inn{$tag}) fall=1 td=$&in_rise
  meas tran out_fall when v(out{$tag})=$&half fall=1 td=$&in_fall
  let delay_rise = (out_rise - in_rise)*1e12
  let delay_fall = (out_fall - in_fall)*1e12
  let high = out_fall - out_rise
  if high < 0
    let high = high + (out_next - out_rise)
  end
  let duty = 100*high/(out_next - out_rise)
  echo "d2s_{$name}_delay_rise_ps = $&delay_rise"
  echo "d2s_{$name}_delay_fall_ps = $&delay_fall"
  echo "d2s_{$name}_duty_pct = $&duty"
  let index = index + 1
end

* Measure output edges, ring swing at 800 MHz
let low = 0.1*supply
let high = 0.9*supply
meas tran rise_10 when v(outa)=$&low rise=1 td=10n
meas tran rise_90 when v(outa)=$&high rise=1 td=$&rise_10
meas tran fall_90 when v(outa)=$&high fall=1 td=10n
meas tran fall_10 when v(outa)=$&low fall=1 td=$&fall_90
let edge_rise = (rise_90 - rise_10)*1e12
let edge_fall = (fall_10 - fall_90)*1e12
echo "d2s_ring800_edge_rise_ps = $&edge_rise"
echo "d2s_ring800_edge_fall_ps = $&edge_fall"

* Estimate input capacitance
* The charge into each pin over one input rise, between the source extremes, over the pin's step.
let t1 = 8.75/800e6
let t2 = 9.25/800e6
meas tran qp integ i(vipa) from=$&t1 to=$&t2
meas tran qn integ i(vina) from=$&t1 to=$&t2
meas tran vp1 find v(inpa) at=$&t1
meas tran vp2 find v(inpa) at=$&t2
meas tran vn1 find v(inna) at=$&t1
meas tran vn2 find v(inna) at=$&t2
let cin_p = 1e15*qp/(vp2 - vp1)
let cin_n = 1e15*qn/(vn2 - vn1)
echo "d2s_cin_inp_ff = $&cin_p"
echo "d2s_cin_inn_ff = $&cin_n"

* Measure power over four cycles
meas tran supply_current avg i(vsa) from=10n to=15n
let power = -1e6*supply*supply_current
echo "d2s_ring800_power_uw = $&power"

* Measure reference buffer delay and edges
foreach tag rf rs
  meas tran in_rise when v(in{$tag})=$&half rise=1
  meas tran out_rise when v(out{$tag})=$&half rise=1
  meas tran in_fall when v(in{$tag})=$&half fall=1
  meas tran out_fall when v(out{$tag})=$&half fall=1
  meas tran rise_10 when v(out{$tag})=$&low rise=1
  meas tran rise_90 when v(out{$tag})=$&high rise=1 td=$&rise_10
  meas tran fall_90 when v(out{$tag})=$&high fall=1
  meas tran fall_10 when v(out{$tag})=$&low fall=1 td=$&fall_90
  let delay_rise = (out_rise - in_rise)*1e12
  let delay_fall = (out_fall - in_fall)*1e12
  let edge_rise = (rise_90 - rise_10)*1e12
  let edge_fall = (fall_10 - fall_90)*1e12
  echo "ref_{$tag}_delay_rise_ps = $&delay_rise"
  echo "ref_{$tag}_delay_fall_ps = $&delay_fall"
  echo "ref_{$tag}_edge_rise_ps = $&edge_rise"
  echo "ref_{$tag}_edge_fall_ps = $&edge_fall"
end
.endc
.end
