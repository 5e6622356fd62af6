* pstage testbench: unit and full-scale current, driver skew, carry glitch

* static copy, VREG held
VSUPA supa 0 {vdd}
RSUPA supa vina 0.2
CSUPA vina 0 1n
VREGA rega 0 1.0
VA0 ca0 0 0
VA1 ca1 0 0
VA2 ca2 0 0
VA3 ca3 0 0
VA4 ca4 0 0
VA5 ca5 0 0
VA6 ca6 0 0
VA7 ca7 0 0
RA0 ca0 cpa0 50
RA1 ca1 cpa1 50
RA2 ca2 cpa2 50
RA3 ca3 cpa3 50
RA4 ca4 cpa4 50
RA5 ca5 cpa5 50
RA6 ca6 cpa6 50
RA7 ca7 cpa7 50
XA vina 0 rega cpa0 cpa1 cpa2 cpa3 cpa4 cpa5 cpa6 cpa7 pstage

* skew copy, VREG held, one bit pulsed at a time
VSUPS sups 0 {vdd}
RSUPS sups vins 0.2
CSUPS vins 0 1n
VREGS regs 0 1.0
VS0 cs0 0 pulse(0 {vdd} 2n 100p 100p 2n 100n)
VS1 cs1 0 pulse(0 {vdd} 6n 100p 100p 2n 100n)
VS2 cs2 0 pulse(0 {vdd} 10n 100p 100p 2n 100n)
VS3 cs3 0 pulse(0 {vdd} 14n 100p 100p 2n 100n)
VS4 cs4 0 pulse(0 {vdd} 18n 100p 100p 2n 100n)
VS5 cs5 0 pulse(0 {vdd} 22n 100p 100p 2n 100n)
VS6 cs6 0 pulse(0 {vdd} 26n 100p 100p 2n 100n)
VS7 cs7 0 pulse(0 {vdd} 30n 100p 100p 2n 100n)
RS0 cs0 cps0 50
RS1 cs1 cps1 50
RS2 cs2 cps2 50
RS3 cs3 cps3 50
RS4 cs4 cps4 50
RS5 cs5 cps5 50
RS6 cs6 cps6 50
RS7 cs7 cps7 50
XS vins 0 regs cps0 cps1 cps2 cps3 cps4 cps5 cps6 cps7 pstage

* carry copy, 127 to 128 into the decoupling and a 5 mA sink
VSUPG supg 0 {vdd}
RSUPG supg ving 0.2
CSUPG ving 0 1n
VG0 cg0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG1 cg1 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG2 cg2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG3 cg3 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG4 cg4 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG5 cg5 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG6 cg6 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VG7 cg7 0 pwl(0 0 5n 0 5.1n {vdd})
RG0 cg0 cpg0 50
RG1 cg1 cpg1 50
RG2 cg2 cpg2 50
RG3 cg3 cpg3 50
RG4 cg4 cpg4 50
RG5 cg5 cpg5 50
RG6 cg6 cpg6 50
RG7 cg7 cpg7 50
XG ving 0 regg cpg0 cpg1 cpg2 cpg3 cpg4 cpg5 cpg6 cpg7 pstage
RESR regg esr 1
CDEC esr 0 500p
* The sink stands for the retimer and draws nothing below 0.2 V.
BLOAD regg 0 i = 5m * min(1, max(0, v(regg) / 0.2))

.control
save v(supa) i(vrega) v(vins) i(vsups) i(vregs) v(regg)
+ v(cps0) v(cps1) v(cps2) v(cps3) v(cps4) v(cps5) v(cps6) v(cps7)
+ v(xs.g0) v(xs.g1) v(xs.g2) v(xs.g3) v(xs.g4) v(xs.g5) v(xs.g6) v(xs.g7)

* static currents
op
let supply = v(supa)
set vdd = "$&supply"
foreach vreg 1.0 0.9
  alter vrega dc = $vreg
  foreach code 0 1 127 128 255
    let bit = 0
    let rest = $code
    while bit < 8
      if rest % 2 = 1
        alter va$&bit dc = $vdd
      else
        alter va$&bit dc = 0
      end
      let rest = floor(rest / 2)
      let bit = bit + 1
    end
    op
    let current = i(vrega)
    set i$code = "$&current"
  end
  if $vreg = 1.0
    let iu = $i1 * 1e6
    let ifs = $i255 * 1e3
    let leak = $i0 * 1e6
    let dnl = ($i128 - $i127) / $i1 - 1
    echo iu_ua = $&iu
    echo ifs_ma = $&ifs
    echo dnl_major_lsb = $&dnl
    echo leak_ua = $&leak
  else
    let iu = $i1 * 1e6
    let ifs = $i255 * 1e3
    echo iu09_ua = $&iu
    echo ifs09_ma = $&ifs
  end
end

* transients
tran 5p 60n 0 20p

* driver delay per bit, CODE pin to gate at half supply
let half = $vdd / 2
let dmax = 0
let dmin = 1
let bad = 0
let bit = 0
while bit < 8
  let don = -1
  let doff = -1
  meas tran don trig v(cps$&bit) val=$&half rise=1 targ v(xs.g$&bit) val=$&half fall=1
  meas tran doff trig v(cps$&bit) val=$&half fall=1 targ v(xs.g$&bit) val=$&half rise=1
  if don <= 0 | doff <= 0
    let bad = 1
  end
  let dmax = max(dmax, max(don, doff))
  let dmin = min(dmin, min(don, doff))
  echo bit $&bit delay on $&don off $&doff
  let bit = bit + 1
end
if bad = 0
  let skew = (dmax - dmin) * 1e12
  echo skew_ps = $&skew
else
  echo skew_ps measurement failed
end

* driver energy, weighted by how often each bit toggles in a count
let drive = v(vins) * (-i(vsups) - i(vregs))
let estep = 0
let bad = 0
let bit = 0
while bit < 8
  let start = 1.5e-9 + 4e-9 * bit
  let stop = start + 3.5e-9
  let ebit = -1
  meas tran ebit integ drive from=$&start to=$&stop
  if ebit <= 0
    let bad = 1
  end
  let estep = estep + ebit / 2^(bit + 1)
  let bit = bit + 1
end
if bad = 0
  let estep = estep * 1e15
  echo e_step_fj = $&estep
else
  echo e_step_fj measurement failed
end

* carry glitch beyond the settled levels
let vstart = -1
let vfinal = -1
let vhigh = -1
let vlow = -1
meas tran vstart find v(regg) at=4.9n
meas tran vfinal find v(regg) at=60n
meas tran vhigh max v(regg) from=5n to=60n
meas tran vlow min v(regg) from=5n to=60n
if vstart > 0 & vfinal > 0 & vhigh > 0 & vlow > 0
  let glitch = max(vhigh - max(vstart, vfinal), min(vstart, vfinal) - vlow) * 1e3
  echo vreg_carry_v = $&vfinal
  echo glitch_mv = $&glitch
else
  echo glitch_mv measurement failed
end
.endc
.end
