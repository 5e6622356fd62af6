* error at which the VCO runs slowest, from the preamplifier input

.include $ROOT/cells/preamp.sp

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
CSUP vin 0 1n
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 1k
CREF vref 0 10p

* error steps of 0, -5 and +5 mV, each after a fresh auto-zero
*   0 mV 0.5-3.9 us, -5 mV 4.1-7.5 us, +5 mV 7.7-11.1 us
VREGSRC vregsrc 0 pwl(0 {vref} 4.05u {vref} 4.051u {vref-0.005} 7.5u {vref-0.005} 7.501u {vref}
+ 7.6u {vref} 7.601u {vref+0.005} 11.1u {vref+0.005})
RREG vregsrc vreg 1

* digital inputs
VRSTB rstbsrc 0 pwl(0 0 0.4u 0 0.4001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 3.92u 0 3.9201u {vdd} 3.97u {vdd} 3.9701u 0
+ 7.52u 0 7.5201u {vdd} 7.57u {vdd} 7.5701u 0)
RAZ azsrc az 50
VLOW low 0 0
RPARKP low parkp 50
RPARKN low parkn 50
RCLKEXT low clkext 50
RCLKSEL low clksel 50

XPREAMP vin 0 vref vreg az rstb vap van sw preamp
XVCO vin 0 vap van sw parkp parkn clkext clksel clk vco
CCLK clk 0 30f

.control
* The maximum step is 0.1 ns. At 0.2 ns, 21 of 90 mismatch samples stopped
* with "timestep too small" at a firing of the VCO.
save v(clk) v(vin)
tran 0.1n 11.1u 0 0.1n
let half = v(vin)[0]/2

* One period in each step. The VCO restarts from its reset state after each
* auto-zero, and the first two rising edges span exactly one period.
let t_z1 = -1
let t_z2 = -1
let t_n1 = -1
let t_n2 = -1
let t_p1 = -1
let t_p2 = -1
meas tran t_z1 when v(clk)=half rise=1 from=0.5u
meas tran t_z2 when v(clk)=half rise=2 from=0.5u
meas tran t_n1 when v(clk)=half rise=1 from=4.1u
meas tran t_n2 when v(clk)=half rise=2 from=4.1u
meas tran t_p1 when v(clk)=half rise=1 from=7.7u
meas tran t_p2 when v(clk)=half rise=2 from=7.7u

* The rate is P exp(b e) + N exp(-b e), the sum of the two pair currents.
* Three equally spaced steps give P, N and b, and the minimum sits at
* e = ln(N/P)/(2b).
if t_z1 > 0 and t_z2 > t_z1 and t_z2 < 3.9u and t_n1 > 0 and t_n2 > t_n1 and t_n2 < 7.5u and t_p1 > 0 and t_p2 > t_p1 and t_p2 < 11.1u
  let f_zero = 1/(t_z2 - t_z1)
  let f_neg = 1/(t_n2 - t_n1)
  let f_pos = 1/(t_p2 - t_p1)
  let s = (f_pos + f_neg)/f_zero
  if s > 2
    let u = (s + sqrt(s*s - 4))/2
    let d = (f_pos - f_neg)/(u - 1/u)
    let p = (f_zero + d)/2
    let n = (f_zero - d)/2
    if p > 0 and n > 0
      let dv_fmin_mv = 5*ln(n/p)/(2*ln(u))
      echo "dv_fmin_mv = $&dv_fmin_mv"
    end
  end
end
.endc

.end
