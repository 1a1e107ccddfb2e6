ALLIF loop flip-flops: clock-to-output, clear and setup of the kit cells, for the loop's RTL

.param t1=10n t2=30n t3=50n t4=70n tclear=20n

vdd vdd 0 {vdd}

* clock and reset through kit gates for real cell edges
* The up flip-flop's clock comes from a buf_1, as the divided reference does, and also
* carries the ref sampling chain's nand4 (three pins, 9 fF). Its reset comes from the PFD's
* a21oi, loaded by the other flip-flop's RESET_B (inv_2) and the wire estimate.
vclk clks 0 pulse(0 {vdd} {t1-0.1n} 0.1n 0.1n 9.9n 20n)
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
* Seven samples take D edges step apart, from base after their clock's source edge: D falls
* near t2 and rises near t4, so every sample holds 0 from t3 before its rising D. Each pass
* narrows base and step around the capture edge. Each sample has its own clock inverter, fed
* from a 5.8 ns ramp, the slope at mid-swing of the sampling chain's 2.9 ns RC. The first Q
* drives the clean nor2 as in the PFD, for the clock-to-output delays.
.param fbase=-0.6n rbase=-0.6n step=0.25n
vclkb clkbs 0 pulse({vdd} 0 {t1-2.9n} 5.8n 5.8n 4.2n 20n)
vs0 ds0 0 pwl(0 0 {t2+fbase+0*step} 0 {t2+fbase+0*step+0.1n} {vdd} {t4+rbase+0*step} {vdd} {t4+rbase+0*step+0.1n} 0)
xsd0 d0 ds0 vdd 0 sg13g2_inv_1
xsc0 clk0 clkbs vdd 0 sg13g2_inv_1
xs0 s0 clk0 d0 rb vdd 0 sg13g2_dfrbpq_1
vs1 ds1 0 pwl(0 0 {t2+fbase+1*step} 0 {t2+fbase+1*step+0.1n} {vdd} {t4+rbase+1*step} {vdd} {t4+rbase+1*step+0.1n} 0)
xsd1 d1 ds1 vdd 0 sg13g2_inv_1
xsc1 clk1 clkbs vdd 0 sg13g2_inv_1
xs1 s1 clk1 d1 rb vdd 0 sg13g2_dfrbpq_1
vs2 ds2 0 pwl(0 0 {t2+fbase+2*step} 0 {t2+fbase+2*step+0.1n} {vdd} {t4+rbase+2*step} {vdd} {t4+rbase+2*step+0.1n} 0)
xsd2 d2 ds2 vdd 0 sg13g2_inv_1
xsc2 clk2 clkbs vdd 0 sg13g2_inv_1
xs2 s2 clk2 d2 rb vdd 0 sg13g2_dfrbpq_1
vs3 ds3 0 pwl(0 0 {t2+fbase+3*step} 0 {t2+fbase+3*step+0.1n} {vdd} {t4+rbase+3*step} {vdd} {t4+rbase+3*step+0.1n} 0)
xsd3 d3 ds3 vdd 0 sg13g2_inv_1
xsc3 clk3 clkbs vdd 0 sg13g2_inv_1
xs3 s3 clk3 d3 rb vdd 0 sg13g2_dfrbpq_1
vs4 ds4 0 pwl(0 0 {t2+fbase+4*step} 0 {t2+fbase+4*step+0.1n} {vdd} {t4+rbase+4*step} {vdd} {t4+rbase+4*step+0.1n} 0)
xsd4 d4 ds4 vdd 0 sg13g2_inv_1
xsc4 clk4 clkbs vdd 0 sg13g2_inv_1
xs4 s4 clk4 d4 rb vdd 0 sg13g2_dfrbpq_1
vs5 ds5 0 pwl(0 0 {t2+fbase+5*step} 0 {t2+fbase+5*step+0.1n} {vdd} {t4+rbase+5*step} {vdd} {t4+rbase+5*step+0.1n} 0)
xsd5 d5 ds5 vdd 0 sg13g2_inv_1
xsc5 clk5 clkbs vdd 0 sg13g2_inv_1
xs5 s5 clk5 d5 rb vdd 0 sg13g2_dfrbpq_1
vs6 ds6 0 pwl(0 0 {t2+fbase+6*step} 0 {t2+fbase+6*step+0.1n} {vdd} {t4+rbase+6*step} {vdd} {t4+rbase+6*step+0.1n} 0)
xsd6 d6 ds6 vdd 0 sg13g2_inv_1
xsc6 clk6 clkbs vdd 0 sg13g2_inv_1
xs6 s6 clk6 d6 rb vdd 0 sg13g2_dfrbpq_1
xsl0 sl0 s0 0 vdd 0 sg13g2_nor2_1

.option method=gear reltol=1e-4
.tran 20p 80n
.save v(vdd) v(clk) v(clk0) v(clkdiv1) v(clkdiv2) v(clr) v(up) v(q1b) v(q2) v(d0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6)

.control
run
let half = 0.5*v(vdd)[0]

* delays from the 50 % crossing of CLK or RESET_B to that of the output, in ps
meas tran tclk1 when v(clk)=half rise=1
meas tran tclk2 when v(clk)=half rise=2
meas tran tsclk2 when v(clk0)=half rise=2
meas tran tsclk3 when v(clk0)=half rise=3
meas tran tclk3 when v(clk)=half rise=3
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
meas tran ts0r when v(s0)=half rise=1
meas tran ts0f when v(s0)=half fall=1
meas tran td0f when v(d0)=half fall=1
meas tran td0r when v(d0)=half rise=1
let up_rise_ps = (tup - tclk1)*1e12
let up_clear_ps = (tupc - tclr)*1e12
let div1_qn_fall_ps = (tq1bf - tcd1a)*1e12
let div1_qn_rise_ps = (tq1br - tcd1b)*1e12
let div2_q_rise_ps = (tq2r - tcd2a)*1e12
let div2_q_fall_ps = (tq2f - tcd2b)*1e12
meas tran tsclk1 when v(clk0)=half rise=1
let sample_rise_ps = (ts0r - tsclk1)*1e12
let sample_fall_ps = (ts0f - tsclk2)*1e12
print up_rise_ps up_clear_ps div1_qn_fall_ps div1_qn_rise_ps div2_q_rise_ps div2_q_fall_ps sample_rise_ps sample_fall_ps

* Setup
* A pass finds the first sample that missed each D edge, and the next pass spreads its seven
* samples over the step before it. A sample that took D after the clock shows as a negative
* setup. The edge must lie inside the first pass, or the run stops. Within a few picoseconds
* of the edge the sample takes D or not from run to run, so a later pass whose samples all
* fall on one side keeps the edge at its nearest end. Each run is a new plot, so the passes
* keep their state in shell variables.
set fbase = -0.6e-9
set rbase = -0.6e-9
set step = 0.25e-9
set pass = 1
repeat 3
  let half = 0.5*v(vdd)[0]
  let fb = $fbase
  let rb = $rbase
  let st = $step
  meas tran tdf when v(d0)=half fall=1
  meas tran tdr when v(d0)=half rise=1
  meas tran tcf when v(clk0)=half rise=2
  meas tran tcr when v(clk0)=half rise=4
  let late_fall = -1
  let late_rise = -1
  let k = 6
  while k >= 0
    meas tran qmid find v(s$&k) at=40n
    meas tran qend find v(s$&k) at=78n
    if qmid > half
      let late_fall = k
    end
    if qend < half
      let late_rise = k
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
