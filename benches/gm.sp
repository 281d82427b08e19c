aegrng transconductors gm_a, gm_x, gm_xy, gm_zy, gm_b and the y loss on one shared bias
.include ../spice/gm_cell.sp
.include ../spice/gm_bias.sp

.param vdd=1.8
.param fixed_bias=0
.param li=3.3
.param lm=0.5
.param lcp=0.47
.param lcn=1
.param lr=485
.param loss_units=7

vdd vdd 0 {vdd}
vloss loss 0 {loss_units}
vcm vcm 0 dc 0.9

* 2 uA bias, band-gap voltage over a kit res_high_po as the bias tree makes it
.subckt bias_string top bottom
xr1 top n1 bottom sky130_fd_pr__res_high_po w=1 l=45
xr2 n1 n2 bottom sky130_fd_pr__res_high_po w=1 l=45
xr3 n2 n3 bottom sky130_fd_pr__res_high_po w=1 l=45
xr4 n3 n4 bottom sky130_fd_pr__res_high_po w=1 l=45
xr5 n4 n5 bottom sky130_fd_pr__res_high_po w=1 l=45
xr6 n5 n6 bottom sky130_fd_pr__res_high_po w=1 l=45
xr7 n6 n7 bottom sky130_fd_pr__res_high_po w=1 l=45
xr8 n7 bottom bottom sky130_fd_pr__res_high_po w=1 l=45
.ends bias_string
vbandgap bandgap 0 1.2
vcopy bandgap string 0
xs1 string s1 bias_string
xs2 s1 s2 bias_string
xs3 s2 s3 bias_string
xs4 s3 s4 bias_string
xs5 s4 0 bias_string
fcopy vdd ibias vcopy {1 - fixed_bias}
ifixed vdd ibias {2u*fixed_bias}

* code 8
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

vsbias vdd vddbias 0
xbias ibias b0 b1 b2 b3 vtn vtb vbp vcp vcn vddbias 0 gm_bias

* supply ammeters
vsa vdd vdda 0
vsx vdd vddx 0
vsxy vdd vddxy 0
vszy vdd vddzy 0
vsb vdd vddb 0
vsl vdd vddl 0

* each cell on its own nodes, wired as in the core, held nodes at vcm through ammeters
* gm_a: y / vcm into x
vya ya vcm dc 0 ac 1
vxa xa vcm dc 0 ac 0
xgm_a ya vcm xa vtn vbp vcp vcn vdda 0 gm_cell n=63 li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

* gm_x: vcm / x into x
vxx xx vcm dc 0 ac 0
xgm_x vcm xx xx vtn vbp vcp vcn vddx 0 gm_cell n=18 li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

* gm_xy: x / y into y
vxxy xxy vcm dc 0 ac 0
vyxy yxy vcm dc 0 ac 0
xgm_xy xxy yxy yxy vtn vbp vcp vcn vddxy 0 gm_cell n=7 li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

* gm_zy: z' / vcm into y
vzzy zzy vcm dc 0 ac 0
vyzy yzy vcm dc 0 ac 0
xgm_zy zzy vcm yzy vtn vbp vcp vcn vddzy 0 gm_cell n=28 li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

* gm_b: vcm / y into z', tail on the DAC line
vyb yb vcm dc 0 ac 0
vzb zb vcm dc 0 ac 0
xgm_b vcm yb zb vtb vbp vcp vcn vddb 0 gm_cell n=25 li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

* y-z' loop correction, a loss of loss_units units on y
vyl yl vcm dc 0 ac 0
xgm_l vcm yl yl vtn vbp vcp vcn vddl 0 gm_cell n={loss_units} li={li} lm={lm} lcp={lcp} lcn={lcn} lr={lr}

.control
set num_threads=1

* gm of every term at 1 kHz, one input driven at a time
ac lin 1 1k 1k
let gm_a_us = 1e6*real(i(vxa))
let gout_a_ns = 0
echo "gm_a_us = $&gm_a_us"
set gm_a = "$&gm_a_us"
let unit_gm_us = gm_a_us/63
echo "unit_gm_us = $&unit_gm_us"
alter vya acmag = 0
alter vxx acmag = 1
ac lin 1 1k 1k
let gm_x_us = 1e6*real(i(vxx))
echo "gm_x_us = $&gm_x_us"
set gm_x = "$&gm_x_us"
alter vxx acmag = 0
alter vxxy acmag = 1
ac lin 1 1k 1k
let gm_xy_us = 1e6*real(i(vyxy))
echo "gm_xy_us = $&gm_xy_us"
set gm_xy = "$&gm_xy_us"
alter vxxy acmag = 0
alter vzzy acmag = 1
ac lin 1 1k 1k
let gm_zy_us = 1e6*real(i(vyzy))
echo "gm_zy_us = $&gm_zy_us"
set gm_zy = "$&gm_zy_us"
alter vzzy acmag = 0
alter vyb acmag = 1
ac lin 1 1k 1k
let gm_b_us = -1e6*real(i(vzb))
echo "gm_b_us = $&gm_b_us"
set gm_b = "$&gm_b_us"
alter vyb acmag = 0

* output conductance of gm_a, and its dc gain
alter vxa acmag = 1
ac lin 1 1k 1k
let gout_ns = -1e9*real(i(vxa))
let dc_gain_db = 20*log10(abs($gm_a*1e3/gout_ns))
echo "gout_a_ns = $&gout_ns"
echo "dc_gain_db = $&dc_gain_db"

* output capacitance per unit, gm_a's output driven alone
ac lin 1 1meg 1meg
let cout_unit_ff = -1e15*imag(i(vxa))/(2*pi*1meg)/63
echo "cout_unit_ff = $&cout_unit_ff"
alter vxa acmag = 0

* input capacitance per unit, on inp (gm_a's y) and on inn (gm_b's y)
alter vya acmag = 1
ac lin 1 1meg 1meg
let cinp_unit_ff = -1e15*imag(i(vya))/(2*pi*1meg)/63
echo "cinp_unit_ff = $&cinp_unit_ff"
alter vya acmag = 0
alter vyb acmag = 1
ac lin 1 1meg 1meg
let cinn_unit_ff = -1e15*imag(i(vyb))/(2*pi*1meg)/25
echo "cinn_unit_ff = $&cinn_unit_ff"
alter vyb acmag = 0

* excess phase at 10 MHz, from each driven input to the held output
alter vya acmag = 1
ac lin 1 10meg 10meg
let excess_phase_deg = -180/pi*cph(i(vxa))
let delay_ns = excess_phase_deg/360/10e6*1e9
echo "excess_phase_deg = $&excess_phase_deg"
echo "delay_ns = $&delay_ns"
set delay = "$&delay_ns"
alter vya acmag = 0
alter vzzy acmag = 1
ac lin 1 10meg 10meg
let delay_zy_ns = -180/pi*cph(i(vyzy))/360/10e6*1e9
echo "delay_zy_ns = $&delay_zy_ns"
set delay_zy = "$&delay_zy_ns"
alter vzzy acmag = 0
alter vyb acmag = 1
ac lin 1 10meg 10meg
let delay_b_ns = -180/pi*cph(-i(vzb))/360/10e6*1e9
echo "delay_b_ns = $&delay_b_ns"
set delay_b = "$&delay_b_ns"
alter vyb acmag = 0
alter vxxy acmag = 1
ac lin 1 10meg 10meg
let delay_xy_ns = -180/pi*cph(i(vyxy))/360/10e6*1e9
echo "delay_xy_ns = $&delay_xy_ns"
alter vxxy acmag = 0

* y-z' loop residual with a loss of loss_units units on y, tau = 2 pF / g0 at this corner
let tau_ns = 2e-12/(7*$gm_a*1e-6/63)*1e9
echo "tau_ns = $&tau_ns"
set tau = "$&tau_ns"

* supply current per unit, and the bias
op
let idd_unit_ua = 1e6*i(vsa)/63
let idd_bias_ua = 1e6*i(vsbias)
let idd_cells_ua = 1e6*(i(vsa) + i(vsx) + i(vsxy) + i(vszy) + i(vsb) + i(vsl))
echo "idd_unit_ua = $&idd_unit_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_cells_ua = $&idd_cells_ua"
let units = 141 + v(loss)
let power_unit_uw = 1e6*v(vdd)*i(vsa)/63
let power_uw = 1e6*v(vdd)*(i(vsa) + i(vsx) + i(vsxy) + i(vszy) + i(vsb) + i(vsl) + i(vsbias))
let power_170_uw = 170*power_unit_uw + 1e6*v(vdd)*i(vsbias)
echo "units = $&units"
echo "power_unit_uw = $&power_unit_uw"
echo "power_uw = $&power_uw"
echo "power_170_uw = $&power_170_uw"
let residual_ns = $delay_zy + $delay_b - (v(loss)/7)*$tau/(100/7)
echo "residual_ns = $&residual_ns"

* systematic offset of each term, outputs at vcm and zero input
let off_a = 1e12*i(vxa)/$gm_a
let off_xy = 1e12*i(vyxy)/$gm_xy
let off_zy = 1e12*i(vyzy)/$gm_zy
let off_b = 1e12*i(vzb)/$gm_b
let off_x = -1e12*i(vxx)/$gm_x
let off_l = 1e12*i(vyl)/(v(loss)*$gm_a/63)
echo "offset_a_uv = $&off_a"
echo "offset_xy_uv = $&off_xy"
echo "offset_zy_uv = $&off_zy"
echo "offset_b_uv = $&off_b"
echo "offset_x_uv = $&off_x"
echo "offset_loss_uv = $&off_l"
let offset_uv = off_a
if abs(off_xy) > abs(offset_uv)
  let offset_uv = off_xy
end
if abs(off_zy) > abs(offset_uv)
  let offset_uv = off_zy
end
if abs(off_b) > abs(offset_uv)
  let offset_uv = off_b
end
if abs(off_x) > abs(offset_uv)
  let offset_uv = off_x
end
if abs(off_l) > abs(offset_uv)
  let offset_uv = off_l
end
echo "offset_uv = $&offset_uv"
let vtn_v = v(vtn)
let vbp_v = v(vbp)
let vcp_v = v(vcp)
let vcn_v = v(vcn)
echo "vtn_v = $&vtn_v"
echo "vbp_v = $&vbp_v"
echo "vcp_v = $&vcp_v"
echo "vcn_v = $&vcn_v"

* headroom of gm_x, gm_a and the bias, vcm at 0.873 and 0.927 V, inputs and outputs at +-100 mV
set least = 10
set worst = none
foreach common 0.873 0.927
  alter vcm dc = $common
  foreach swing -0.1 0.1
    foreach outswing -0.1 0.1
      alter vxx dc = $swing
      alter vya dc = $swing
      alter vxa dc = $outswing
      op
      foreach cell xgm_x xgm_a xgm_b
        foreach dev xt xm3c xm3 xm4c xm4
          let margin = abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
          if margin < $least
            set least = "$&margin"
            set worst = "$cell $dev at vcm $common, input $swing, output $outswing"
          end
        end
        foreach dev xm1 xm2
          let margin = abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.{$cell}.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
          if margin < $least
            set least = "$&margin"
            set worst = "$cell $dev at vcm $common, input $swing, output $outswing"
          end
        end
        foreach dev xp1 xp2 xc1 xc2
          let margin = abs(@m.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$cell}.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
          if margin < $least
            set least = "$&margin"
            set worst = "$cell $dev at vcm $common, input $swing, output $outswing"
          end
        end
      end
    end
  end
end
foreach dev xtd xpsink xcsink xnd xdf xbd
  let margin = abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < $least
    set least = "$&margin"
    set worst = "xbias $dev"
  end
end
foreach dev xts xpsinkc xcsinkc xdfc xbs
  let margin = abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  if margin < $least
    set least = "$&margin"
    set worst = "xbias $dev"
  end
end
foreach dev xpd xpdc xcd xnsrc xnsrcc xdp xdpc xop xopc xo3 xo3c
  let margin = abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xbias.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  if margin < $least
    set least = "$&margin"
    set worst = "xbias $dev"
  end
end
let headroom_mv = 1000*$least
echo "least margin: $worst"
echo "headroom_mv = $&headroom_mv"

* compression of gm_x, secant at x = vcm +- 100 mV against its gm at vcm
alter vcm dc = 0.9
alter vya dc = 0
alter vxa dc = 0
dc vxx -0.1 0.1 0.1
let change = i(vxx) - i(vxx)[1]
let low = 100*abs(1 - change[0]/(-0.1*$gm_x*1e-6))
let high = 100*abs(1 - change[2]/(0.1*$gm_x*1e-6))
let compress_pct = low
if high > low
  let compress_pct = high
end
echo "compress_low_pct = $&low"
echo "compress_high_pct = $&high"
echo "compress_pct = $&compress_pct"
.endc
.end
