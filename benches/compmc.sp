* comp mismatch testbench: flip point at trim code 0000

* supplies and references
VSUP sup 0 {vdd}
RSUP sup vin 0.2
CSUP vin 0 1n
VREFS refsrc 0 {vref}
RREF refsrc vrefp 1k
CREF vrefp 0 10p
VREGS regsrc 0 dc {vref}
RESR regsrc vregp 1

* clock, 250 MHz, first rising edge at 1 ns
VCLK clk 0 dc 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
RCLK clk clkp 50

XDUT vin 0 vrefp vregp clkp 0 0 0 0 up comp

* controller input and wiring on UP
CUP up 0 10f

.control
set num_threads=1
save v(up) v(sup) v(refsrc)

op
let supply = v(sup)
let reference = v(refsrc)
let half = supply / 2
set vref = "$&reference"
set half = "$&half"

* flip point by bisection, second decision of each run
set low = -0.06
set high = 0.06
repeat 12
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
let offset = ($low + $high) / 2 * 1e3
echo offset_mv = $&offset

.endc
.end
