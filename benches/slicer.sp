slicer input-referred offset, swap held in each state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/slicer.sp
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* x and vcm sources
vinp inp_source 0 0.9
rinp inp_source inp 1meg
cinp inp 0 2p
vinn inn_source 0 0.9
rinn inn_source inn 3k
cinn inn 0 0.5p

* one rising edge a run
vclk clk_source 0 pulse(0 {vdd} 5n 1n 1n 100n 200n)
rclk clk_source clk 1k

xdut inp inn clk bit vdd 0 slicer
xload bit 0 0 vdd vdd bit_load sky130_fd_sc_hd__inv_1

* swap state
* this source overrides the divider flop, so that each input order is seen alone and the
* offset does not average out between alternate cycles
ehold xdut.swap 0 vdd 0 0

.control
set num_threads=1
save bit xdut.phase vdd

let span = 0.3
let steps = 13
let failed = 0
let threshold = vector(2)

let state = 0
while state < 2
  alter ehold gain = $&state

  * both ends of the range
  let low = -span
  let high = span
  let side = 0
  while side < 2
    let level = 0.9 - span + 2 * span * side
    alter vinp dc = $&level
    tran 0.02n 15n
    let bit_level = v(bit)[length(v(bit)) - 1] / v(vdd)[0]
    let phase_level = v(xdut.phase)[length(v(bit)) - 1] / v(vdd)[0]
    set bit_read = $&bit_level
    set phase_read = $&phase_level
    set run = $curplot
    setplot const
    destroy $run
    if abs($bit_read - side) > 0.2
      echo "error: state $&state gives bit $bit_read at side $&side"
      let failed = 1
    end
    if abs($phase_read - state) > 0.2
      echo "error: swap state $&state not held"
      let failed = 1
    end
    let side = side + 1
  end

  * bisection
  let k = 0
  while k < steps
    let middle = (low + high) / 2
    let level = 0.9 + middle
    alter vinp dc = $&level
    tran 0.02n 15n
    let bit_level = v(bit)[length(v(bit)) - 1] / v(vdd)[0]
    set bit_read = $&bit_level
    set run = $curplot
    setplot const
    destroy $run
    if $bit_read > 0.8
      let high = middle
    else
      if $bit_read < 0.2
        let low = middle
      else
        echo "error: bit undecided at $&middle V"
        let failed = 1
        let high = middle
      end
    end
    let k = k + 1
  end
  let threshold[state] = 1000 * (low + high) / 2
  let state = state + 1
end

let threshold_0 = threshold[0]
let threshold_1 = threshold[1]
let offset = (threshold_0 - threshold_1) / 2
echo "threshold_0_mv = $&threshold_0"
echo "threshold_1_mv = $&threshold_1"
if failed = 0
  echo "offset_mv = $&offset"
else
  echo "error: offset not measured"
end
.endc

.end
