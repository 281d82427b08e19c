slicer aperture, x ramped through vcm at 5 mV/ns near the rising clock edge
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/slicer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include clock_source.inc
.param vdd=1.8

vdd vdd 0 {vdd}
vload load_supply 0 {vdd}

* crossing shifts in ns from each test edge
vshift1 shift1 0 0
vshift2 shift2 0 0
vshift4 shift4 0 0
vshift5 shift5 0 0

* x ramps
* x rises at edges 1 and 4 and falls at 2 and 5, with edge 3 idle, so that each direction meets
* both swap states and x stays continuous
* each edge is taken at the middle of its 1 ns clock ramp
.func ramp(edge, shift) = max(0, min(0.1, 0.05 + 5e6 * (time - edge - shift * 1e-9)))
bx inp 0 v = 0.85 + ramp(1.5005e-6, v(shift1)) - ramp(2.5005e-6, v(shift2))
+ + ramp(4.5005e-6, v(shift4)) - ramp(5.5005e-6, v(shift5))

* vcm buffer output
vinn inn_source 0 0.9
rinn inn_source inn 3k
cinn inn 0 0.5p

* 1 MHz clock, first rising edge at 0.5 us
xclock clock_source 0 clock_source
rclock clock_source clk 1k

xdut inp inn clk bit vdd 0 slicer
xload bit 0 0 load_supply load_supply bit_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save bit xdut.phase vdd

let first_edge = 0.5005e-6
let period = 1e-6
let read_delay = 100n
let resolution = 0.1e-9
let stop_time = first_edge + 5 * period + read_delay
let steps = 10
let failed = 0

* test edges, ramp signs and search bounds in ns
let edges = unitvec(4) * 0
let edges[0] = 1
let edges[1] = 2
let edges[2] = 4
let edges[3] = 5
let rising = unitvec(4) * 0
let rising[0] = 1
let rising[2] = 1
let low = unitvec(4) * (-25)
let high = unitvec(4) * 10
let bits = unitvec(4) * 0
let phase = unitvec(4) * 0

* bounds, then bisection on all four shifts at once
let k = -2
while k < steps
  let shift = (low + high) / 2
  if k = -2
    let shift = low
  end
  if k = -1
    let shift = high
  end
  let shift1 = shift[0]
  let shift2 = shift[1]
  let shift4 = shift[2]
  let shift5 = shift[3]
  alter vshift1 dc = $&shift1
  alter vshift2 dc = $&shift2
  alter vshift4 dc = $&shift4
  alter vshift5 dc = $&shift5
  tran 0.1n $&stop_time 0 2n
  set transient = $curplot

  * bit and swap state 100 ns after each test edge, on a 0.1 ns grid
  linearize bit xdut.phase vdd
  set uniform = $curplot
  let j = 0
  while j < 4
    let index = floor((first_edge + edges[j] * period + read_delay) / resolution)
    let bits[j] = v(bit)[index] gt v(vdd)[0] / 2
    let phase[j] = v(xdut.phase)[index] gt v(vdd)[0] / 2
    let j = j + 1
  end
  setplot const
  destroy $transient
  destroy $uniform

  * a bit equal to the ramp sign means x crossed before the sampling instant
  let early = bits eq rising
  if k = -2
    if vecmin(early) < 1
      echo "error: a bit does not follow x at the early bound"
      let failed = 1
    end
  end
  if k = -1
    if vecmax(early) > 0
      echo "error: a bit still follows x at the late bound"
      let failed = 1
    end
  end
  if k >= 0
    let low = low + early * (shift - low)
    let high = high - (1 - early) * (high - shift)
  end
  let k = k + 1
end

* the sampling instant lies before the edge by minus the crossing shift
let aperture = -(low + high) / 2
if phase[0] = phase[2] | phase[1] = phase[3]
  echo "error: both tests of a ramp direction saw the same swap state"
  let failed = 1
end
let j = 0
while j < 4
  let edge = edges[j]
  let sign = rising[j]
  let state = phase[j]
  let value = aperture[j]
  echo "edge $&edge rising $&sign swap $&state: aperture $&value ns"
  let j = j + 1
end
let worst = vecmax(abs(aperture))
if failed = 0
  echo "aperture_ns = $&worst"
else
  echo "error: aperture not measured"
end
.endc

.end
