* ALLIF phase-frequency detector: reset pulse, gain and clean bit

.param tref = {1/4.092e6}
.param tstart = 60n
.param tphase = 10n
.param tlock = 0.5n

* KLU is used because SPARSE orders this matrix badly and spends most of a slow-corner run
* factoring it.
.option method=gear reltol=1e-4 klu

* supplies
vdd vdd 0 {vdd}
vdd_zero vdd_zero 0 {vdd}

* power-down released before the first edge
vpd pd_source 0 pwl(0 {vdd} 30n {vdd} 31n 0)
rpd pd_source pd 1k

* reference and CCO drives
vref ref_source 0 pulse(0 {vdd} {tstart} 1n 1n {tref/2-1n} {tref})
vcco_zero cco_zero_source 0 pulse(0 {vdd} {tstart} 1n 1n {tref/2-1n} {tref})
vcco_late cco_late_source 0 pulse(0 {vdd} {tstart+tphase} 1n 1n {tref/2-1n} {tref})
vcco_early cco_early_source 0 pulse(0 {vdd} {tstart-tphase} 1n 1n {tref/2-1n} {tref})
vcco_lag cco_lag_source 0 pulse(0 {vdd} {tstart+tlock} 1n 1n {tref/2-1n} {tref})
vcco_lead cco_lead_source 0 pulse(0 {vdd} {tstart-tlock} 1n 1n {tref/2-1n} {tref})
* The CCO at twice the rate starts an eighth of a period after ref, so no edges coincide.
vcco_fast cco_fast_source 0 pulse(0 {vdd} {tstart+tref/8} 1n 1n {tref/4-1n} {tref/2})

rref_zero ref_source ref_zero 1k
rref_late ref_source ref_late 1k
rref_early ref_source ref_early 1k
rref_lag ref_source ref_lag 1k
rref_lead ref_source ref_lead 1k
rref_fast ref_source ref_fast 1k
rcco_zero cco_zero_source cco_zero 1k
rcco_late cco_late_source cco_late 1k
rcco_early cco_early_source cco_early 1k
rcco_lag cco_lag_source cco_lag 1k
rcco_lead cco_lead_source cco_lead 1k
rcco_fast cco_fast_source cco_fast 1k

* one detector per case
* The zero-phase detector has its own supply for the current figures.
xzero ref_zero cco_zero pd up_zero upb_zero dn_zero dnb_zero clean_zero vdd_zero 0 pfd
xlate ref_late cco_late pd up_late upb_late dn_late dnb_late clean_late vdd 0 pfd
xearly ref_early cco_early pd up_early upb_early dn_early dnb_early clean_early vdd 0 pfd
xlag ref_lag cco_lag pd up_lag upb_lag dn_lag dnb_lag clean_lag vdd 0 pfd
xlead ref_lead cco_lead pd up_lead upb_lead dn_lead dnb_lead clean_lead vdd 0 pfd
xfast ref_fast cco_fast pd up_fast upb_fast dn_fast dnb_fast clean_fast vdd 0 pfd

* pump switch gates
cup_zero up_zero 0 10f
cupb_zero upb_zero 0 10f
cdn_zero dn_zero 0 10f
cdnb_zero dnb_zero 0 10f
cup_late up_late 0 10f
cupb_late upb_late 0 10f
cdn_late dn_late 0 10f
cdnb_late dnb_late 0 10f
cup_early up_early 0 10f
cupb_early upb_early 0 10f
cdn_early dn_early 0 10f
cdnb_early dnb_early 0 10f
cup_lag up_lag 0 10f
cupb_lag upb_lag 0 10f
cdn_lag dn_lag 0 10f
cdnb_lag dnb_lag 0 10f
cup_lead up_lead 0 10f
cupb_lead upb_lead 0 10f
cdn_lead dn_lead 0 10f
cdnb_lead dnb_lead 0 10f
cup_fast up_fast 0 10f
cupb_fast upb_fast 0 10f
cdn_fast dn_fast 0 10f
cdnb_fast dnb_fast 0 10f

* sequencer input
cclean_zero clean_zero 0 5f
cclean_late clean_late 0 5f
cclean_early clean_early 0 5f
cclean_lag clean_lag 0 5f
cclean_lead clean_lead 0 5f
cclean_fast clean_fast 0 5f

* bench constants for the control section
.csparam supply = {vdd}
.csparam tref = {tref}
.csparam tstart = {tstart}
.csparam tphase = {tphase}

.control
* power-down state and leakage, before any edge
op
let high = (v(upb_zero) gt supply/2) and (v(dnb_zero) gt supply/2) and (v(clean_zero) gt supply/2)
let low = (v(up_zero) lt supply/2) and (v(dn_zero) lt supply/2)
let pfd_pd_ok = high and low
let pfd_ipd_na = -1e9*i(vdd_zero)
echo "pfd_pd_ok = $&pfd_pd_ok"
echo "pfd_ipd_na = $&pfd_ipd_na"

save up_zero dn_zero ref_zero cco_zero xzero.ref_sample xzero.cco_sample vdd_zero#branch
+ up_late dn_late up_early dn_early
+ clean_late clean_early clean_lag clean_lead clean_fast
tran 1n 1.41u

let half = supply/2
let cycle1 = tstart + 1.5*tref
let cycle4 = tstart + 4.5*tref
let cycle5 = tstart + 5.5*tref

* pulse widths and sampling delay, third cycle
meas tran up_width trig v(up_zero) val=$&half rise=3 targ v(up_zero) val=$&half fall=3
meas tran dn_width trig v(dn_zero) val=$&half rise=3 targ v(dn_zero) val=$&half fall=3
meas tran ref_delay trig v(ref_zero) val=$&half rise=3 targ v(xzero.ref_sample) val=$&half rise=3
meas tran cco_delay trig v(cco_zero) val=$&half rise=3 targ v(xzero.cco_sample) val=$&half rise=3
let pfd_reset_ns = 1e9*up_width
if dn_width > up_width
  let pfd_reset_ns = 1e9*dn_width
end
let pfd_delay_ns = 1e9*ref_delay
let pfd_delay_cco_ns = 1e9*cco_delay

* pump drive over three whole cycles
meas tran up_late_avg avg v(up_late) from=$&cycle1 to=$&cycle4
meas tran dn_late_avg avg v(dn_late) from=$&cycle1 to=$&cycle4
meas tran up_early_avg avg v(up_early) from=$&cycle1 to=$&cycle4
meas tran dn_early_avg avg v(dn_early) from=$&cycle1 to=$&cycle4
meas tran idd_zero avg i(vdd_zero) from=$&cycle1 to=$&cycle4
let pfd_idd_ua = -1e6*idd_zero

* The drive of an ideal detector is the supply times the phase error over the period.
let ideal = supply*tphase/tref
let gain_late = (up_late_avg - dn_late_avg)/ideal
let gain_early = (dn_early_avg - up_early_avg)/ideal
let pfd_gain_ok = (abs(gain_late - 1) lt 0.1) and (abs(gain_early - 1) lt 0.1)

* clean over one cycle, four and a half periods in
meas tran late_max max v(clean_late) from=$&cycle4 to=$&cycle5
meas tran late_min min v(clean_late) from=$&cycle4 to=$&cycle5
meas tran early_max max v(clean_early) from=$&cycle4 to=$&cycle5
meas tran early_min min v(clean_early) from=$&cycle4 to=$&cycle5
meas tran lag_max max v(clean_lag) from=$&cycle4 to=$&cycle5
meas tran lag_min min v(clean_lag) from=$&cycle4 to=$&cycle5
meas tran lead_max max v(clean_lead) from=$&cycle4 to=$&cycle5
meas tran lead_min min v(clean_lead) from=$&cycle4 to=$&cycle5
meas tran fast_max max v(clean_fast) from=$&cycle4 to=$&cycle5
meas tran fast_min min v(clean_fast) from=$&cycle4 to=$&cycle5

* A bit that stays above or below half supply for the whole cycle reads 1 or 0. One that
* toggles within the cycle reads a fraction, so it fails either limit.
let bit_late = ((late_min gt half) + (late_max gt half))/2
let bit_early = ((early_min gt half) + (early_max gt half))/2
let bit_locked = ((lag_min gt half) + (lag_max gt half) + (lead_min gt half) + (lead_max gt half))/4
let bit_fast = ((fast_min gt half) + (fast_max gt half))/2

echo "pfd_reset_ns = $&pfd_reset_ns"
echo "pfd_delay_ns = $&pfd_delay_ns"
echo "pfd_delay_cco_ns = $&pfd_delay_cco_ns"
echo "clean_late = $&bit_late"
echo "clean_early = $&bit_early"
echo "clean_locked = $&bit_locked"
echo "clean_fast = $&bit_fast"
echo "pfd_gain_late = $&gain_late"
echo "pfd_gain_early = $&gain_early"
echo "pfd_gain_ok = $&pfd_gain_ok"
echo "pfd_idd_ua = $&pfd_idd_ua"
.endc

.end
