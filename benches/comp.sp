* comp testbench: offset, trim steps, decision time, kickback, energy, static current

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vin 0.2
CSUP vin 0 1n
VREFS refsrc 0 {vref}
RREF refsrc vrefp 1k
CREF vrefp 0 10p

* VREG as its decoupling sees a decision, a stiff level behind the 1 ohm ESR
VREGS regsrc 0 dc {vref}
VPRE regpre regsrc pulse(0 0 0 100p 100p 1 2)
RESR regpre vregp 1

* clock, 250 MHz, first rising edge at 1 ns
VCLK clk 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
RCLK clk clkp 50

* trim pins
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
RT0 t0 tp0 50
RT1 t1 tp1 50
RT2 t2 tp2 50
RT3 t3 tp3 50

XDUT vin 0 vrefp vregp clkp tp0 tp1 tp2 tp3 up comp

* controller input and wiring on UP, on its own supply
VLOAD loadsup 0 {vdd}
CUP up 0 10f
XLOADP upb up loadsup loadsup sg13_lv_pmos w=0.6u l=0.13u ng=1
XLOADN upb up 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.control
set num_threads=1
save v(sup) v(refsrc) v(up) v(clkp) v(vrefp) v(vin) i(vsup)

op
let supply = v(sup)
let reference = v(refsrc)
let half = supply / 2
set vdd = "$&supply"
set vref = "$&reference"
set half = "$&half"
let settled = supply * 0.9
set settledhigh = "$&settled"
let settled = supply * 0.1
set settledlow = "$&settled"

* flip point at each trim code, by bisection
* Only the second decision of each run is read. The first one starts from the
* operating point, where the tail and the trim sources float, and at fast that
* decision lands several mV off.
foreach code 0 1 7 9 15
  let bit = 0
  let rest = $code
  while bit < 4
    if rest % 2 = 1
      alter vt$&bit dc = $vdd
    else
      alter vt$&bit dc = 0
    end
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  set low = -0.08
  set high = 0.08
  repeat 14
    destroy all
    let middle = ($low + $high) / 2
    let level = $vref + middle
    set middle = "$&middle"
    alter vregs dc = $&level
    tran 10p 7n
    let decision = v(up)[length(v(up)) - 1]
    if decision > $half
      set low = $middle
    else
      set high = $middle
    end
  end
  let flip = ($low + $high) / 2
  set flip$code = "$&flip"
end
let offset = $flip0 * 1e3
let off1 = $flip1 * 1e3
let off7 = $flip7 * 1e3
let offm1 = $flip9 * 1e3
let offm7 = $flip15 * 1e3
let step = ((off1 - offset) + (off7 - offset) / 7 + (offset - offm1) + (offset - offm7) / 7) / 4
let upper = off7 - offset
let lower = offset - offm7
let range = min(upper, lower)
echo offset_mv = $&offset
echo step_mv = $&step
echo range_mv = $&range
echo off1_mv = $&off1
echo off7_mv = $&off7
echo offm1_mv = $&offm1
echo offm7_mv = $&offm7

* decision time at 1 mV past the flip point, both directions
foreach code 0 1 2 3
  alter vt$code dc = 0
end
alter vregs dc = $vref
set bad = 0
set worst = 0
foreach sign 1 -1
  destroy all
  let before = $flip0 + $sign * 0.02
  let after = $flip0 - $sign * 0.001
  let kick = -1
  alter @vpre[pulse] = [ $&before $&after 3.2n 100p 100p 1 2 ]
  tran 5p 8n
  let delay = -1
  if $sign = 1
    meas tran delay trig v(clkp) val=$half rise=1 targ v(up) val=$settledhigh rise=1 from=4.5n
  else
    meas tran delay trig v(clkp) val=$half rise=1 targ v(up) val=$settledlow fall=1 from=4.5n
  end
  let disturbance = abs(v(vrefp) - $vref)
  meas tran kick max disturbance from=0.5n to=8n
  if delay <= 0 | kick < 0
    set bad = 1
  else
    set delay$sign = "$&delay"
    set kick$sign = "$&kick"
  end
end
if $bad = 0
  let tdec = max($delay1, $delay-1) * 1e9
  let kick = max($kick1, $kick-1) * 1e3
  echo tdec_ns = $&tdec
  echo kick_mv = $&kick
else
  echo tdec_ns measurement failed
  echo kick_mv measurement failed
end

* energy over ten decisions that alternate
destroy all
let swing = 0.01
alter @vpre[pulse] = [ $&swing -$&swing 3.2n 100p 100p 3.9n 8n ]
alter vregs dc = $vref + $flip0
tran 10p 41n
let power = -v(sup) * i(vsup)
let energy = -1
meas tran energy integ power from=1n to=41n
let toggles = -1
meas tran toggles when v(up)=$half cross=9
if energy > 0 & toggles > 0
  let energy = energy / 10 * 1e15
  echo e_fj = $&energy
else
  echo e_fj measurement failed
end

* static current, latched with CLK high and precharged with CLK low
destroy all
alter @vpre[pulse] = [ 0 0 0 100p 100p 1 2 ]
alter @vclk[pulse] = [ 0 $vdd 1n 100p 100p 199n 1 ]
tran 100p 400n 0 1n
let draw = -i(vsup)
let latched = -1
let precharged = -1
meas tran latched avg draw from=150n to=200n
meas tran precharged avg draw from=350n to=400n
let iq = max(latched, precharged) * 1e9
echo iq_na = $&iq

.endc
.end
