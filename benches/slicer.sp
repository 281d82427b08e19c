slicer input-referred offset, each swap state judged alone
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

* two rising edges a run, the swap toggled by the falling edge between them
vclk clk_source 0 pulse(0 {vdd} 3n 1n 1n 6n 12n)
rclk clk_source clk 1k

xdut inp inn clk bit vdd 0 slicer
xload bit 0 0 vdd vdd bit_load sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save bit xdut.phase vdd

* Each run reads the bit after both edges, and the swap state that each edge used from the
* phase flop, so each input order is judged alone and the offset does not average out between
* alternate cycles.
let span = 0.3
let steps = 13
let failed = 0
let threshold = vector(2)

let state = 0
while state < 2

  * both ends of the range
  let low = -span
  let high = span
  let side = 0
  while side < 2
    let level = 0.9 - span + 2 * span * side
    alter vinp dc = $&level
    tran 0.02n 26.5n
    meas tran bit_first find v(bit) at=14n
    meas tran bit_second find v(bit) at=26n
    meas tran phase_first find v(xdut.phase) at=14n
    meas tran phase_second find v(xdut.phase) at=26n
    let supply = v(vdd)[0]
    let bit_level = bit_second / supply
    if abs(phase_first / supply - state) < 0.2
      let bit_level = bit_first / supply
    end
    let toggled = abs(phase_first - phase_second) / supply
    set bit_read = $&bit_level
    set toggled_read = $&toggled
    set run = $curplot
    setplot const
    destroy $run
    if abs($bit_read - side) > 0.2
      echo "error: state $&state gives bit $bit_read at side $&side"
      let failed = 1
    end
    if $toggled_read < 0.8
      echo "error: swap did not toggle between the edges"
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
    tran 0.02n 26.5n
    meas tran bit_first find v(bit) at=14n
    meas tran bit_second find v(bit) at=26n
    meas tran phase_first find v(xdut.phase) at=14n
    let supply = v(vdd)[0]
    let bit_level = bit_second / supply
    if abs(phase_first / supply - state) < 0.2
      let bit_level = bit_first / supply
    end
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
