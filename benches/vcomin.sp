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
*   0 mV 1.2-3.2 us, -5 mV 3.5-5.5 us, +5 mV 5.8-7.8 us
VREGSRC vregsrc 0 pwl(0 {vref} 3.35u {vref} 3.36u {vref-0.005} 5.5u {vref-0.005} 5.51u {vref}
+ 5.65u {vref} 5.66u {vref+0.005} 7.8u {vref+0.005})
RREG vregsrc vreg 1

* digital inputs
VRSTB rstbsrc 0 pwl(0 0 1u 0 1.0001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 3.25u 0 3.2501u {vdd} 3.3u {vdd} 3.3001u 0
+ 5.55u 0 5.5501u {vdd} 5.6u {vdd} 5.6001u 0)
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
tran 0.1n 7.8u 0 0.1n
let half = v(vin)[0]/2

* two periods in each step
let t_z1 = -1
let t_z3 = -1
let t_n1 = -1
let t_n3 = -1
let t_p1 = -1
let t_p3 = -1
meas tran t_z1 when v(clk)=half rise=1 from=1.2u
meas tran t_z3 when v(clk)=half rise=3 from=1.2u
meas tran t_n1 when v(clk)=half rise=1 from=3.5u
meas tran t_n3 when v(clk)=half rise=3 from=3.5u
meas tran t_p1 when v(clk)=half rise=1 from=5.8u
meas tran t_p3 when v(clk)=half rise=3 from=5.8u

* The rate is P exp(b e) + N exp(-b e), the sum of the two pair currents.
* Three equally spaced steps give P, N and b, and the minimum sits at
* e = ln(N/P)/(2b).
if t_z1 > 0 and t_z3 > t_z1 and t_z3 < 3.2u and t_n1 > 0 and t_n3 > t_n1 and t_n3 < 5.5u and t_p1 > 0 and t_p3 > t_p1 and t_p3 < 7.8u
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
