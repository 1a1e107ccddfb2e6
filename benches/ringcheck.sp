ALLIF ring: vtune sweep from 0 to vdd, bare and with wiring on every triode end, and the negative cells' reserve
.include $ROOT/spice/ring.spice
.include $ROOT/spice/corewire.spice
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpd pd 0 pwl(0 {vdd} 0.2u {vdd} 0.21u 0)
Vpdb pdb 0 pwl(0 0 0.2u 0 0.21u {vdd})
Vr1 range1 0 0
Vr0 range0 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias
Vt vt 0 0
XR ringp ringn bp bn vt nba nbb pba pbb nbc vcm pd pdb vdd 0 ring
XRW ringp ringn bp bn 0 ringwire
XSQ ringp ringn cco nbc pdb vdd 0 squarer

* Wire on each triode end of the ring's eight cells, 0 in the first pass and 100 fF in the
* second. The capacitors reach the cells' inner nodes by their flattened names; 1 pF there
* stops the ring at tt, so they do load them. A second ring in the deck would save the
* alters, but two rings in power-down fail the operating point at the slow corner.
CA1P xr.xga1.sa1 0 0
CA1N xr.xga1.sa2 0 0
CA1Q xr.xga1.sb1 0 0
CA1R xr.xga1.sb2 0 0
CA2P xr.xga2.sa1 0 0
CA2N xr.xga2.sa2 0 0
CA2Q xr.xga2.sb1 0 0
CA2R xr.xga2.sb2 0 0
CB1P xr.xgb1.sa1 0 0
CB1N xr.xgb1.sa2 0 0
CB1Q xr.xgb1.sb1 0 0
CB1R xr.xgb1.sb2 0 0
CB2P xr.xgb2.sa1 0 0
CB2N xr.xgb2.sa2 0 0
CB2Q xr.xgb2.sb1 0 0
CB2R xr.xgb2.sb2 0 0
CD1P xr.xdia1.sa1 0 0
CD1N xr.xdia1.sa2 0 0
CD1Q xr.xdia1.sb1 0 0
CD1R xr.xdia1.sb2 0 0
CD2P xr.xdia2.sa1 0 0
CD2N xr.xdia2.sa2 0 0
CD2Q xr.xdia2.sb1 0 0
CD2R xr.xdia2.sb2 0 0
CD3P xr.xdib1.sa1 0 0
CD3N xr.xdib1.sa2 0 0
CD3Q xr.xdib1.sb1 0 0
CD3R xr.xdib1.sb2 0 0
CD4P xr.xdib2.sa1 0 0
CD4N xr.xdib2.sa2 0 0
CD4Q xr.xdib2.sb1 0 0
CD4R xr.xdib2.sb2 0 0

* One negative cell on its own bias, its inputs at the ring's common mode with a differential
* AC of 1 V, and ctl on a source. A twin with no swing and ctl left free gives the ctl that
* the loop drives to when the ring dies.
Vtpd tpd 0 0
XBT tpd range1 range0 tnba tnbb tpba tpbb tnbc tvcm vdd 0 bias
Vtm tcm 0 0.55
Vtp tp tcm dc 0 ac 0.5
Vtn tn tcm dc 0 ac 0.5 180
Vtc tc 0 0.5
XNT tp tn tc tnba tnbc tpba vdd vdd 0 negcell
XNF tcm tcm tf tnba tnbc tpba vdd vdd 0 negcell
.save v(vdd) v(ringp) v(ringn) v(cco) v(xr.ctl) v(tf) i(vtp) i(vtn)

* Each point starts from power-down, whose pulled-apart node alone gives a large swing
* for about a microsecond. A point counts as running if the squarer still toggles from 4.2 to
* 5.2 us and the ring still swings 20 mV from 4.7 us on. Below about 0.5 V the cells have almost
* no gm and the negative cells make the nodes relax against the amplitude loop instead, which
* still gives the phase detector edges and so counts as running.
*
* The reserve at a running point of the bare ring is the cell's small-signal -g at the free
* ctl less its -g at the ring's settled ctl. The settled cell at about 85 mV gives a little less
* than its small-signal -g, so the reserve printed errs low. At the lock the reserve is the
* smaller of the first two running points whose ring frequencies bracket 4.092 MHz. Below
* about 2 MHz the ring gives fewer than three periods from 3.7 us, so its period measure
* (span) may find nothing there and stays at -1, which no bracket takes.
.control
op
let vsup = v(vdd)
setplot const
let vs = op1.vsup
destroy op1
let reserve_low = -1
let reserve_lock = -1
let freq_last = -1
let reserve_last = -1
let unread = 0
foreach wire 0 1e-13
  alter ca1p c=$wire
  alter ca1n c=$wire
  alter ca1q c=$wire
  alter ca1r c=$wire
  alter ca2p c=$wire
  alter ca2n c=$wire
  alter ca2q c=$wire
  alter ca2r c=$wire
  alter cb1p c=$wire
  alter cb1n c=$wire
  alter cb1q c=$wire
  alter cb1r c=$wire
  alter cb2p c=$wire
  alter cb2n c=$wire
  alter cb2q c=$wire
  alter cb2r c=$wire
  alter cd1p c=$wire
  alter cd1n c=$wire
  alter cd1q c=$wire
  alter cd1r c=$wire
  alter cd2p c=$wire
  alter cd2n c=$wire
  alter cd2q c=$wire
  alter cd2r c=$wire
  alter cd3p c=$wire
  alter cd3n c=$wire
  alter cd3q c=$wire
  alter cd3r c=$wire
  alter cd4p c=$wire
  alter cd4n c=$wire
  alter cd4q c=$wire
  alter cd4r c=$wire
  let k = 0
  let dead_high = 0
  let dead_all = 0
  let first_run = -1
  repeat 14
    let vnow = k*vs/13
    alter vt dc=$&vnow
    tran 2n 5.2u 0 2n
    let d = v(ringp) - v(ringn)
    let cm = (v(ringp) + v(ringn))/2
    let dlate = 0
    let cpp = 0
    let ctlm = -1
    let cmm = -1
    let span = -1
    meas tran dlate pp d from=4.7u to=5.2u
    meas tran cpp pp v(cco) from=4.2u to=5.2u
    meas tran ctlm avg v(xr.ctl) from=4.7u to=5.2u
    meas tran cmm avg cm from=4.7u to=5.2u
    meas tran span trig d val=0 rise=1 from=3.7u targ d val=0 rise=4 from=3.7u
    set run = $curplot
    setplot const
    let late_pp = {$run}.dlate
    let sq_pp = {$run}.cpp
    let ctl_set = {$run}.ctlm
    let cm_set = {$run}.cmm
    let span = {$run}.span
    destroy $run

    let running = 0
    if late_pp > 0.02 and sq_pp > 0.5*vs
      let running = 1
    end
    if running
      if first_run < 0
        let first_run = vnow
      end
    else
      let dead_all = dead_all + 1
      if first_run >= 0
        let dead_high = dead_high + 1
      end
    end
    let freq = -1
    if span > 0
      let freq = 3/span
    end
    let mhz = freq/1e6

    * negative cell's reserve at a running point of the bare ring
    let bare = 0
    if $wire = 0
      let bare = 1
    end
    if running and bare and (ctl_set < 0 or cm_set < 0)
      let unread = unread + 1
    end
    if running and bare and ctl_set >= 0 and cm_set >= 0
      alter vtm dc=$&cm_set
      op
      let free = v(tf)
      set run = $curplot
      setplot const
      let ctl_free = {$run}.free
      destroy $run
      alter vtc dc=$&ctl_free
      ac lin 1 4.092e6 4.092e6
      let g = 1e6*real(i(vtp) - i(vtn))/2
      set run = $curplot
      setplot const
      let g_free = {$run}.g
      destroy $run
      alter vtc dc=$&ctl_set
      ac lin 1 4.092e6 4.092e6
      let g = 1e6*real(i(vtp) - i(vtn))/2
      set run = $curplot
      setplot const
      let g_set = {$run}.g
      destroy $run
      let reserve = g_free - g_set
      if reserve_low < 0 or reserve < reserve_low
        let reserve_low = reserve
      end

      * lock: the first two running points whose frequencies bracket 4.092 MHz
      if reserve_lock < 0 and freq_last > 0 and freq_last < 4.092e6 and freq >= 4.092e6
        let reserve_lock = reserve
        if reserve_last < reserve
          let reserve_lock = reserve_last
        end
      end
      let freq_last = freq
      let reserve_last = reserve
      echo "wire $wire vtune $&vnow ring $&late_pp MHz $&mhz ctl $&ctl_set free $&ctl_free g_set $&g_set g_free $&g_free reserve $&reserve"
    else
      if bare
        let freq_last = -1
      end
      echo "wire $wire vtune $&vnow ring $&late_pp MHz $&mhz ctl $&ctl_set"
    end
    destroy all
    let k = k + 1
  end
  if $wire = 0
    echo "first_run_v = $&first_run"
    echo "dead_points = $&dead_all"
    echo "dead_high_points = $&dead_high"
  else
    echo "first_run_100f_v = $&first_run"
    echo "dead_points_100f = $&dead_all"
    echo "dead_high_points_100f = $&dead_high"
  end
end
* a running point without its settled ctl leaves the reserve unmeasured
if unread > 0
  let reserve_low = -1
  let reserve_lock = -1
end
echo "reserve_min_us = $&reserve_low"
echo "reserve_us = $&reserve_lock"
.endc
.end
