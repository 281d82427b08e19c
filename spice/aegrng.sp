.subckt aegrng vdd vss iref clk b0 b1 b2 b3 bit hold

* bias and common mode
xbias iref ibias ibuf ihold irearm idet vref vdd vss bias_tree
xbuffer vref vcm ibuf vdd vss vcm_buffer

* oscillator
xcore x y z vcm ibias b0 b1 b2 b3 hold hold_n vdd vss core

* state hold at power-up and after x leaves its window
xhold x vcm ihold irearm idet hold hold_n vdd vss hold_control

* raw bit from the sign of x - vcm
xslicer x vcm clk bit vdd vss slicer

* lines between the blocks
* x runs from the core's pin to the slicer and the window detector, which sit beside it
cwire_x x vss 10f
cwire_vcm vcm vss 60f
cwire_ibias ibias vss 20f
cwire_ibuf ibuf vss 10f
cwire_ihold ihold vss 20f
cwire_irearm irearm vss 20f
cwire_idet idet vss 10f
cwire_vref vref vss 10f
cwire_hold hold vss 20f
cwire_hold_n hold_n vss 20f
.ends aegrng
