ALLIF loop flip-flops: clock-to-output, clear and setup of the kit cells, for the loop's RTL

.param t1=12n t2=52n tclear=20n

vdd vdd 0 {vdd}

* clock and reset through kit gates for real cell edges
* The up flip-flop's clock comes from a buf_1, as the divided reference does, and also
* carries the ref sampling chain's nand4 (three pins, 9 fF). Its reset comes from the PFD's
* a21oi, loaded by the other flip-flop's RESET_B (inv_2) and the wire estimate.
vclk clks 0 pulse(0 {vdd} {10n-0.1n} 0.1n 0.1n 9.9n 20n)
xck2 clk clks vdd 0 sg13g2_buf_1
cck clk 0 9f
xckdiv1 clkdiv1n clks vdd 0 sg13g2_inv_1
xckdiv1b clkdiv1 clkdiv1n vdd 0 sg13g2_inv_1
xckdiv2 clkdiv2n clks vdd 0 sg13g2_inv_1
xckdiv2b clkdiv2 clkdiv2n vdd 0 sg13g2_inv_1
vrb rbs 0 pwl(0 0 4n 0 4.1n {vdd})
xrb1 rbn rbs vdd 0 sg13g2_inv_1
xrb2 rb rbn vdd 0 sg13g2_inv_1
vclr clrs 0 pwl(0 0 4n 0 4.1n {vdd} {tclear} {vdd} {tclear+0.1n} 0)
xcl1 clrn clrs vdd 0 sg13g2_inv_1
xcl2 clr clrn clrn 0 vdd 0 sg13g2_a21oi_1
xclrload clr_load clr vdd 0 sg13g2_inv_2
cclr clr 0 2f

* PFD up flip-flop, D high, cleared at tclear
* Q loads as in the loop: the pump's nand2, the reset gate and a sample's D
xup up upb clk vdd clr vdd 0 sg13g2_dfrbp_1
xupl1 upl1 up vdd vdd 0 sg13g2_nand2_1
xupl2 upl2 up 0 0 vdd 0 sg13g2_a21oi_1
cupl up 0 1.5f

* divider's first flip-flop, Q_N into its own D and the second one's clock
xdiv1 q1 q1b clkdiv1 q1b rb vdd 0 sg13g2_dfrbp_1
xdiv1l q1l q1b vdd 0 sg13g2_inv_1

* divider's second flip-flop, Q into the output buffer
xdiv2 q2 q2b clkdiv2 q2b rb vdd 0 sg13g2_dfrbp_1
xdiv2l q2l q2 vdd 0 sg13g2_buf_1

* clean-bit samples
* Each of the seven samples is clocked through its own copy of the PFD's ref chain: the drive
* buffer, the nand4 with the up flip-flop's clock pin beside it, rppd and MIM, and the inverter.
* With the ramp of an ideal source in place of the chain, the samples took a falling D up to
* 7 ps after their clock at tt, where the PFD still took one 32 ps after (pfdrtl).
* Each D is the Q of an up flip-flop with its own pump nand2, a21oi reset gate and dn reset
* pin, so D has up's edges. D rises once near the first sample edge (t1) and falls near the
* second (t2), step apart from one sample to the next.
* The first Q drives the clean nor2 as in the PFD, for the clock-to-output delays.
.param lag=0 rbase=0 fbase=0 step=0.25n
vref refs 0 pulse(0 {vdd} {t1-lag-0.5n} 1n 1n 19n 40n)

* sample 0
vu0 us0 0 pwl(0 0 {t1+rbase+0*step} 0 {t1+rbase+0*step+1n} {vdd})
vc0 cs0 0 pwl(0 0 {t2+fbase+0*step} 0 {t2+fbase+0*step+1n} {vdd})
xud0 uclk0 us0 vdd 0 sg13g2_buf_1
cud0 uclk0 0 9f
xcd0 cl0 cs0 vdd 0 sg13g2_buf_1
xu0 d0 db0 uclk0 vdd urb0 vdd 0 sg13g2_dfrbp_1
xua0 urb0 d0 cl0 rbn vdd 0 sg13g2_a21oi_1
xur0 urbl0 urb0 vdd 0 sg13g2_inv_2
cur0 urb0 0 2f
xul0 ul0 d0 vdd vdd 0 sg13g2_nand2_1
xrd0 ref0 refs vdd 0 sg13g2_buf_1
xrl0 refl0 ref0 vdd 0 sg13g2_inv_1
xrg0 gate0 ref0 ref0 ref0 rb vdd 0 sg13g2_nand4_1
xrr0 gate0 rc0 0 rppd w=0.5u l=27.5u
xrc0 rc0 0 cap_cmim w=11.5u l=11.5u
xri0 clk0 rc0 vdd 0 sg13g2_inv_1
xs0 s0 clk0 d0 rb vdd 0 sg13g2_dfrbpq_1
* sample 1
vu1 us1 0 pwl(0 0 {t1+rbase+1*step} 0 {t1+rbase+1*step+1n} {vdd})
vc1 cs1 0 pwl(0 0 {t2+fbase+1*step} 0 {t2+fbase+1*step+1n} {vdd})
xud1 uclk1 us1 vdd 0 sg13g2_buf_1
cud1 uclk1 0 9f
xcd1 cl1 cs1 vdd 0 sg13g2_buf_1
xu1 d1 db1 uclk1 vdd urb1 vdd 0 sg13g2_dfrbp_1
xua1 urb1 d1 cl1 rbn vdd 0 sg13g2_a21oi_1
xur1 urbl1 urb1 vdd 0 sg13g2_inv_2
cur1 urb1 0 2f
xul1 ul1 d1 vdd vdd 0 sg13g2_nand2_1
xrd1 ref1 refs vdd 0 sg13g2_buf_1
xrl1 refl1 ref1 vdd 0 sg13g2_inv_1
xrg1 gate1 ref1 ref1 ref1 rb vdd 0 sg13g2_nand4_1
xrr1 gate1 rc1 0 rppd w=0.5u l=27.5u
xrc1 rc1 0 cap_cmim w=11.5u l=11.5u
xri1 clk1 rc1 vdd 0 sg13g2_inv_1
xs1 s1 clk1 d1 rb vdd 0 sg13g2_dfrbpq_1
* sample 2
vu2 us2 0 pwl(0 0 {t1+rbase+2*step} 0 {t1+rbase+2*step+1n} {vdd})
vc2 cs2 0 pwl(0 0 {t2+fbase+2*step} 0 {t2+fbase+2*step+1n} {vdd})
xud2 uclk2 us2 vdd 0 sg13g2_buf_1
cud2 uclk2 0 9f
xcd2 cl2 cs2 vdd 0 sg13g2_buf_1
xu2 d2 db2 uclk2 vdd urb2 vdd 0 sg13g2_dfrbp_1
xua2 urb2 d2 cl2 rbn vdd 0 sg13g2_a21oi_1
xur2 urbl2 urb2 vdd 0 sg13g2_inv_2
cur2 urb2 0 2f
xul2 ul2 d2 vdd vdd 0 sg13g2_nand2_1
xrd2 ref2 refs vdd 0 sg13g2_buf_1
xrl2 refl2 ref2 vdd 0 sg13g2_inv_1
xrg2 gate2 ref2 ref2 ref2 rb vdd 0 sg13g2_nand4_1
xrr2 gate2 rc2 0 rppd w=0.5u l=27.5u
xrc2 rc2 0 cap_cmim w=11.5u l=11.5u
xri2 clk2 rc2 vdd 0 sg13g2_inv_1
xs2 s2 clk2 d2 rb vdd 0 sg13g2_dfrbpq_1
* sample 3
vu3 us3 0 pwl(0 0 {t1+rbase+3*step} 0 {t1+rbase+3*step+1n} {vdd})
vc3 cs3 0 pwl(0 0 {t2+fbase+3*step} 0 {t2+fbase+3*step+1n} {vdd})
xud3 uclk3 us3 vdd 0 sg13g2_buf_1
cud3 uclk3 0 9f
xcd3 cl3 cs3 vdd 0 sg13g2_buf_1
xu3 d3 db3 uclk3 vdd urb3 vdd 0 sg13g2_dfrbp_1
xua3 urb3 d3 cl3 rbn vdd 0 sg13g2_a21oi_1
xur3 urbl3 urb3 vdd 0 sg13g2_inv_2
cur3 urb3 0 2f
xul3 ul3 d3 vdd vdd 0 sg13g2_nand2_1
xrd3 ref3 refs vdd 0 sg13g2_buf_1
xrl3 refl3 ref3 vdd 0 sg13g2_inv_1
xrg3 gate3 ref3 ref3 ref3 rb vdd 0 sg13g2_nand4_1
xrr3 gate3 rc3 0 rppd w=0.5u l=27.5u
xrc3 rc3 0 cap_cmim w=11.5u l=11.5u
xri3 clk3 rc3 vdd 0 sg13g2_inv_1
xs3 s3 clk3 d3 rb vdd 0 sg13g2_dfrbpq_1
* sample 4
vu4 us4 0 pwl(0 0 {t1+rbase+4*step} 0 {t1+rbase+4*step+1n} {vdd})
vc4 cs4 0 pwl(0 0 {t2+fbase+4*step} 0 {t2+fbase+4*step+1n} {vdd})
xud4 uclk4 us4 vdd 0 sg13g2_buf_1
cud4 uclk4 0 9f
xcd4 cl4 cs4 vdd 0 sg13g2_buf_1
xu4 d4 db4 uclk4 vdd urb4 vdd 0 sg13g2_dfrbp_1
xua4 urb4 d4 cl4 rbn vdd 0 sg13g2_a21oi_1
xur4 urbl4 urb4 vdd 0 sg13g2_inv_2
cur4 urb4 0 2f
xul4 ul4 d4 vdd vdd 0 sg13g2_nand2_1
xrd4 ref4 refs vdd 0 sg13g2_buf_1
xrl4 refl4 ref4 vdd 0 sg13g2_inv_1
xrg4 gate4 ref4 ref4 ref4 rb vdd 0 sg13g2_nand4_1
xrr4 gate4 rc4 0 rppd w=0.5u l=27.5u
xrc4 rc4 0 cap_cmim w=11.5u l=11.5u
xri4 clk4 rc4 vdd 0 sg13g2_inv_1
xs4 s4 clk4 d4 rb vdd 0 sg13g2_dfrbpq_1
* sample 5
vu5 us5 0 pwl(0 0 {t1+rbase+5*step} 0 {t1+rbase+5*step+1n} {vdd})
vc5 cs5 0 pwl(0 0 {t2+fbase+5*step} 0 {t2+fbase+5*step+1n} {vdd})
xud5 uclk5 us5 vdd 0 sg13g2_buf_1
cud5 uclk5 0 9f
xcd5 cl5 cs5 vdd 0 sg13g2_buf_1
xu5 d5 db5 uclk5 vdd urb5 vdd 0 sg13g2_dfrbp_1
xua5 urb5 d5 cl5 rbn vdd 0 sg13g2_a21oi_1
xur5 urbl5 urb5 vdd 0 sg13g2_inv_2
cur5 urb5 0 2f
xul5 ul5 d5 vdd vdd 0 sg13g2_nand2_1
xrd5 ref5 refs vdd 0 sg13g2_buf_1
xrl5 refl5 ref5 vdd 0 sg13g2_inv_1
xrg5 gate5 ref5 ref5 ref5 rb vdd 0 sg13g2_nand4_1
xrr5 gate5 rc5 0 rppd w=0.5u l=27.5u
xrc5 rc5 0 cap_cmim w=11.5u l=11.5u
xri5 clk5 rc5 vdd 0 sg13g2_inv_1
xs5 s5 clk5 d5 rb vdd 0 sg13g2_dfrbpq_1
* sample 6
vu6 us6 0 pwl(0 0 {t1+rbase+6*step} 0 {t1+rbase+6*step+1n} {vdd})
vc6 cs6 0 pwl(0 0 {t2+fbase+6*step} 0 {t2+fbase+6*step+1n} {vdd})
xud6 uclk6 us6 vdd 0 sg13g2_buf_1
cud6 uclk6 0 9f
xcd6 cl6 cs6 vdd 0 sg13g2_buf_1
xu6 d6 db6 uclk6 vdd urb6 vdd 0 sg13g2_dfrbp_1
xua6 urb6 d6 cl6 rbn vdd 0 sg13g2_a21oi_1
xur6 urbl6 urb6 vdd 0 sg13g2_inv_2
cur6 urb6 0 2f
xul6 ul6 d6 vdd vdd 0 sg13g2_nand2_1
xrd6 ref6 refs vdd 0 sg13g2_buf_1
xrl6 refl6 ref6 vdd 0 sg13g2_inv_1
xrg6 gate6 ref6 ref6 ref6 rb vdd 0 sg13g2_nand4_1
xrr6 gate6 rc6 0 rppd w=0.5u l=27.5u
xrc6 rc6 0 cap_cmim w=11.5u l=11.5u
xri6 clk6 rc6 vdd 0 sg13g2_inv_1
xs6 s6 clk6 d6 rb vdd 0 sg13g2_dfrbpq_1
xsl0 sl0 s0 0 vdd 0 sg13g2_nor2_1

.option method=gear reltol=1e-4
.tran 20p 66n
.save v(vdd) v(clk) v(clk0) v(clkdiv1) v(clkdiv2) v(clr) v(up) v(q1b) v(q2) v(d0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)

.control
run
let half = 0.5*v(vdd)[0]

* delays from the 50 % crossing of CLK or RESET_B to that of the output, in ps
meas tran tclk1 when v(clk)=half rise=1
meas tran tclr when v(clr)=half fall=1
meas tran tup when v(up)=half rise=1
meas tran tupc when v(up)=half fall=1
meas tran tcd1a when v(clkdiv1)=half rise=1
meas tran tcd1b when v(clkdiv1)=half rise=2
meas tran tcd2a when v(clkdiv2)=half rise=1
meas tran tcd2b when v(clkdiv2)=half rise=2
meas tran tq1bf when v(q1b)=half fall=1
meas tran tq1br when v(q1b)=half rise=1
meas tran tq2r when v(q2)=half rise=1
meas tran tq2f when v(q2)=half fall=1
let up_rise_ps = (tup - tclk1)*1e12
let up_clear_ps = (tupc - tclr)*1e12
let div1_qn_fall_ps = (tq1bf - tcd1a)*1e12
let div1_qn_rise_ps = (tq1br - tcd1b)*1e12
let div2_q_rise_ps = (tq2r - tcd2a)*1e12
let div2_q_fall_ps = (tq2f - tcd2b)*1e12
print up_rise_ps up_clear_ps div1_qn_fall_ps div1_qn_rise_ps div2_q_rise_ps div2_q_fall_ps

* Sample timing
* This first run has the reference 50 % at t1 and the D source edges starting at t1 and t2. It
* gives the chain's delay and D's, so that the runs below have the sample clock at t1 and t2
* and the first D edges 0.6 ns ahead of them.
meas tran tchain when v(clk0)=half rise=1
meas tran tdr when v(d0)=half rise=1
meas tran tdf when v(d0)=half fall=1
let chain = tchain - 12n
let rb = -0.6n - (tdr - 12n)
let fb = -0.6n - (tdf - 52n)
let chain_ps = chain*1e12
print chain_ps
set lag = "$&chain"
set rbase = "$&rb"
set fbase = "$&fb"
set step = 0.25e-9
alterparam lag=$lag
alterparam rbase=$rbase
alterparam fbase=$fbase
reset
run
let half = 0.5*v(vdd)[0]
meas tran tsclk1 when v(clk0)=half rise=1
meas tran tsclk2 when v(clk0)=half rise=2
meas tran ts0r when v(s0)=half rise=1
meas tran ts0f when v(s0)=half fall=1
let sample_rise_ps = (ts0r - tsclk1)*1e12
let sample_fall_ps = (ts0f - tsclk2)*1e12
print sample_rise_ps sample_fall_ps

* Setup
* A pass finds the first sample that missed each D edge, and the next pass spreads its seven
* samples over the step before it. A sample that took D after the clock shows as a negative
* setup. The edge must lie inside the first pass, or the run stops. Within a few picoseconds
* of the edge the sample takes D or not from run to run, so a later pass whose samples all
* fall on one side keeps the edge at its nearest end. Each run is a new plot, so the passes
* keep their state in shell variables.
set pass = 1
repeat 3
  let half = 0.5*v(vdd)[0]
  let fb = $fbase
  let rb = $rbase
  let st = $step
  meas tran tdr when v(d0)=half rise=1
  meas tran tdf when v(d0)=half fall=1
  meas tran tcr when v(clk0)=half rise=1
  meas tran tcf when v(clk0)=half rise=2
  let late_rise = -1
  let late_fall = -1
  let k = 6
  while k >= 0
    meas tran qmid find v(s$&k) at=40n
    meas tran qend find v(s$&k) at=64n
    if qmid < half
      let late_rise = k
    end
    if qend > half
      let late_fall = k
    end
    let k = k - 1
  end
  if ($pass = 1) & ((late_fall < 1) | (late_rise < 1))
    echo "Error: the setup sweep does not reach the capture edge"
    quit
  end
  if late_fall = 0
    let late_fall = 1
  end
  if late_rise = 0
    let late_rise = 1
  end
  if late_fall < 0
    let late_fall = 7
  end
  if late_rise < 0
    let late_rise = 7
  end
  let setup_fall = (tcf - tdf - (late_fall - 1)*st)*1e12
  let setup_rise = (tcr - tdr - (late_rise - 1)*st)*1e12
  set setup_fall_ps = "$&setup_fall"
  set setup_rise_ps = "$&setup_rise"
  let nf = fb + (late_fall - 1)*st
  let nr = rb + (late_rise - 1)*st
  let ns = st/6
  set fbase = "$&nf"
  set rbase = "$&nr"
  set step = "$&ns"
  if $pass < 3
    alterparam fbase=$fbase
    alterparam rbase=$rbase
    alterparam step=$step
    reset
    run
  end
  let next = $pass + 1
  set pass = "$&next"
end
echo "setup_fall_ps = $setup_fall_ps"
echo "setup_rise_ps = $setup_rise_ps"
.endc
.end
