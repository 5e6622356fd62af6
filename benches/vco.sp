* VCO law through the preamplifier: rate at rest, +-10, +-50 and +-300 mV, the top rate on each side and the array's unit current

.include $ROOT/cells/preamp.sp

* supplies
VSUP vsup 0 {vdd}
RSUP vsup vin 0.2
CSUP vin 0 1n
VAMMETER vin vinvco 0
VREFSRC vrefsrc 0 {vref}
RREF vrefsrc vref 1k
CREF vref 0 10p

* error windows
* Each window starts from zero error with a fresh auto-zero, so the stored
* levels never carry the swings of the window before.
*   rest 3.3-6.4 us, +10 mV 6.8-9.0, -10 mV 9.4-11.6, +50 mV 12.0-12.5,
*   -50 mV 12.9-13.4, +300 mV 13.8-14.1, -300 mV 14.5-14.8
VREGSRC vregsrc 0 pwl(0 {vref} 6.7u {vref} 6.71u {vref+0.01} 9.0u {vref+0.01} 9.01u {vref}
+ 9.3u {vref} 9.31u {vref-0.01} 11.6u {vref-0.01} 11.61u {vref}
+ 11.9u {vref} 11.91u {vref+0.05} 12.5u {vref+0.05} 12.51u {vref}
+ 12.8u {vref} 12.81u {vref-0.05} 13.4u {vref-0.05} 13.41u {vref}
+ 13.7u {vref} 13.71u {vref+0.3} 14.1u {vref+0.3} 14.11u {vref}
+ 14.4u {vref} 14.41u {vref-0.3} 14.8u {vref-0.3})
RREG vregsrc vreg 1

* digital inputs, one auto-zero before each window
VRSTB rstbsrc 0 pwl(0 0 3u 0 3.0001u {vdd})
RRSTB rstbsrc rstb 50
VAZ azsrc 0 pwl(0 0 6.5u 0 6.5001u {vdd} 6.55u {vdd} 6.5501u 0
+ 9.1u 0 9.1001u {vdd} 9.15u {vdd} 9.1501u 0
+ 11.7u 0 11.7001u {vdd} 11.75u {vdd} 11.7501u 0
+ 12.6u 0 12.6001u {vdd} 12.65u {vdd} 12.6501u 0
+ 13.5u 0 13.5001u {vdd} 13.55u {vdd} 13.5501u 0
+ 14.2u 0 14.2001u {vdd} 14.25u {vdd} 14.2501u 0)
RAZ azsrc az 50
VLOW low 0 0
RPARKP low parkp 50
RPARKN low parkn 50
RCLKEXT low clkext 50
RCLKSEL low clksel 50

* the two blocks as in the loop
XPREAMP vin 0 vref vreg az rstb vap van sw preamp
XVCO vinvco 0 vap van sw parkp parkn clkext clksel clk vco

* comparator clock input, controller input and wire
CCLK clk 0 30f

* array at code 1 with VREG held at VREF, for the unit current
VUSUP usup 0 {vdd}
RUSUP usup vinu 0.2
CUSUP vinu 0 1n
VUREG ureg 0 {vref}
VUHIGH uhigh 0 {vdd}
RUCODE uhigh ucode0 50
RUZERO low ucodez 50
XUNIT vinu 0 ureg ucode0 ucodez ucodez ucodez ucodez ucodez ucodez ucodez pstage

.control
* The maximum step is 0.07 ns. At 0.1 ns the fast corner stopped with
* "timestep too small" at a firing of the VCO near 13.4 us.
save v(clk) v(vin) i(vammeter) i(vureg)
tran 0.07n 14.8u 0 0.07n
let half = v(vin)[0]/2

* unit current of the array
meas tran iu avg i(vureg) from=1u to=3u
let iu_ua = iu*1e6
echo "iu_ua = $&iu_ua"

* A window with too few edges prints no rate, so the rows on it fail.

* rest: two periods and the supply current over them
let t_rest1 = -1
let t_rest3 = -1
meas tran t_rest1 when v(clk)=half rise=1 from=3.3u
meas tran t_rest3 when v(clk)=half rise=3 from=3.3u
let have_f0 = t_rest1 gt 0 and t_rest3 gt t_rest1 and t_rest3 lt 6.4u
if have_f0
  let f0_mhz = 2/(t_rest3 - t_rest1)/1e6
  echo "f0_mhz = $&f0_mhz"
  meas tran iq avg i(vammeter) from=$&t_rest1 to=$&t_rest3
  let iq_ua = iq*1e6
  echo "iq_ua = $&iq_ua"
end

* +-10 mV, two periods each
let t_p1 = -1
let t_p3 = -1
meas tran t_p1 when v(clk)=half rise=1 from=6.8u
meas tran t_p3 when v(clk)=half rise=3 from=6.8u
let t_n1 = -1
let t_n3 = -1
meas tran t_n1 when v(clk)=half rise=1 from=9.4u
meas tran t_n3 when v(clk)=half rise=3 from=9.4u
let have_p10 = t_p1 gt 0 and t_p3 gt t_p1 and t_p3 lt 9.0u
let have_n10 = t_n1 gt 0 and t_n3 gt t_n1 and t_n3 lt 11.6u
if have_p10
  let fp10_mhz = 2/(t_p3 - t_p1)/1e6
  echo "fp10_mhz = $&fp10_mhz"
end
if have_n10
  let fn10_mhz = 2/(t_n3 - t_n1)/1e6
  echo "fn10_mhz = $&fn10_mhz"
end
if have_p10 and have_n10
  let sym10 = fn10_mhz/fp10_mhz
  echo "sym10 = $&sym10"
end

* +-50 mV, ten periods each
let t_pp1 = -1
let t_pp11 = -1
meas tran t_pp1 when v(clk)=half rise=1 from=11.95u
meas tran t_pp11 when v(clk)=half rise=11 from=11.95u
let t_nn1 = -1
let t_nn11 = -1
meas tran t_nn1 when v(clk)=half rise=1 from=12.85u
meas tran t_nn11 when v(clk)=half rise=11 from=12.85u
let have_p50 = t_pp1 gt 0 and t_pp11 gt t_pp1 and t_pp11 lt 12.5u
let have_n50 = t_nn1 gt 0 and t_nn11 gt t_nn1 and t_nn11 lt 13.4u
if have_p50
  let fp50_mhz = 10/(t_pp11 - t_pp1)/1e6
  echo "fp50_mhz = $&fp50_mhz"
end
if have_n50
  let fn50_mhz = 10/(t_nn11 - t_nn1)/1e6
  echo "fn50_mhz = $&fn50_mhz"
end
if have_f0 and have_p50 and have_n50
  let ratio_min = fp50_mhz/f0_mhz
  if fn50_mhz < fp50_mhz
    let ratio_min = fn50_mhz/f0_mhz
  end
  echo "ratio_min = $&ratio_min"
end

* +-300 mV: the top rate over the window's last five periods, and the
* time from the error step to the first period within 10 % of it
let side = 0
let fmax_ok = 1
while side < 2
  if side = 0
    let t_step = 13.71u
    let t_end = 14.1u
  else
    let t_step = 14.41u
    let t_end = 14.8u
  end
  let count = 0
  let edge = vector(200)
  let t_edge = 0
  while t_edge ge 0 and count lt 200
    let t_edge = -1
    let n = count + 1
    meas tran t_edge when v(clk)=half rise=$&n from=$&t_step to=$&t_end
    if t_edge > 0
      let edge[count] = t_edge
      let count = count + 1
    end
  end
  let top = 0
  let reach = -1
  if count >= 8
    let top = 5/(edge[count-1] - edge[count-6])
    let k = 1
    while k < count and reach < 0
      if 1/(edge[k] - edge[k-1]) ge 0.9*top
        let reach = edge[k] - t_step
      end
      let k = k + 1
    end
  end
  if top > 0 and reach > 0
    if side = 0
      let fmax_p_mhz = top/1e6
      let tfmax_p_ns = reach*1e9
      echo "fmax_p_mhz = $&fmax_p_mhz"
      echo "tfmax_p_ns = $&tfmax_p_ns"
    else
      let fmax_n_mhz = top/1e6
      let tfmax_n_ns = reach*1e9
      echo "fmax_n_mhz = $&fmax_n_mhz"
      echo "tfmax_n_ns = $&tfmax_n_ns"
    end
  else
    let fmax_ok = 0
  end
  let side = side + 1
end
if fmax_ok
  let fmax_mhz = fmax_p_mhz
  let fweak_mhz = fmax_n_mhz
  if fmax_n_mhz > fmax_p_mhz
    let fmax_mhz = fmax_n_mhz
    let fweak_mhz = fmax_p_mhz
  end
  echo "fmax_mhz = $&fmax_mhz"
  let slew_ua_ns = iu_ua*fweak_mhz*1e-3
  echo "slew_ua_ns = $&slew_ua_ns"
end
.endc

.end
