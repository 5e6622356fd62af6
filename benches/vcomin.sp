* error at which the VCO runs slowest, from the preamplifier input

.include $ROOT/cells/preamp.sp

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
CSUP vin 0 1n
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 1k
CREF vref 0 10p

* error steps of -5, 0 and +5 mV, each after a fresh auto-zero
*   0 mV 3.5-6.5 us, -5 mV 7.1-9.0 us, +5 mV 9.6-11.5 us
VREGSRC vregsrc 0 pwl(0 {vref} 6.9u {vref} 6.91u {vref-0.005} 9.0u {vref-0.005} 9.01u {vref}
+ 9.4u {vref} 9.41u {vref+0.005} 11.5u {vref+0.005})
RREG vregsrc vreg 1

* digital inputs
VRSTB rstbsrc 0 pwl(0 0 3u 0 3.0001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 6.6u 0 6.6001u {vdd} 6.65u {vdd} 6.6501u 0
+ 9.1u 0 9.1001u {vdd} 9.15u {vdd} 9.1501u 0)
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
* The maximum step is 0.1 ns. From 0.2 ns up, the transient stops with
* "timestep too small" at a firing of the VCO.
save v(clk) v(vin)
tran 0.1n 11.5u 0 0.1n
let half = v(vin)[0]/2

* two periods in each step
let t_z1 = -1
let t_z3 = -1
let t_n1 = -1
let t_n3 = -1
let t_p1 = -1
let t_p3 = -1
meas tran t_z1 when v(clk)=half rise=1 from=3.5u
meas tran t_z3 when v(clk)=half rise=3 from=3.5u
meas tran t_n1 when v(clk)=half rise=1 from=7.1u
meas tran t_n3 when v(clk)=half rise=3 from=7.1u
meas tran t_p1 when v(clk)=half rise=1 from=9.6u
meas tran t_p3 when v(clk)=half rise=3 from=9.6u

* The rate is P exp(b e) + N exp(-b e), the sum of the two pair currents.
* Three equally spaced steps give P, N and b, and the minimum sits at
* e = ln(N/P)/(2b).
if t_z1 > 0 and t_z3 > t_z1 and t_z3 < 6.5u and t_n1 > 0 and t_n3 > t_n1 and t_n3 < 9.0u and t_p1 > 0 and t_p3 > t_p1 and t_p3 < 11.5u
  let f_zero = 1/(t_z3 - t_z1)
  let f_neg = 1/(t_n3 - t_n1)
  let f_pos = 1/(t_p3 - t_p1)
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
