ALLIF transconductor: gm flatness and output conductance at the corner's lock point
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpd pd 0 0
ER1 range1 0 vdd 0 0
Vr0 range0 0 {vdd}
Vpdb pdb 0 {vdd}
XB pd range1 range0 nba nbb pba pbb nbc vcm vdd 0 bias

* differential input about vcm
Vid d 0 0
EP inp vcm d 0 0.5
EN inn vcm d 0 -0.5

* one cell on a node of its own, with its cmfb sized for one cell
XC inp inn outp outn vtune nba nbb pba pbb cmc vdd 0 gm_cell
XF outp outn vcm cmc nbc pdb vdd 0 cmfb kt=0.5
* output current through a shorting source, the cmfb holds the common mode
VO outp outn 0
Vt vtune 0 0.7

.control
foreach rng 01 11
  if $rng = 11
    alter er1 gain=1
  end

  * vtune for the unit gm of 10 uS
  let vlo = 0.2
  let vhi = 1.2
  repeat 16
    let vmid = (vlo + vhi)/2
    alter vt dc=$&vmid
    dc vid -0.005 0.005 0.005
    let g = (i(vo)[2] - i(vo)[0])/0.01
    setplot const
    let gnow = dc1.g
    if gnow < 10e-6
      let vlo = vmid
    else
      let vhi = vmid
    end
    destroy all
  end
  alter vt dc=$&vmid

  dc vid -0.16 0.16 0.002
  let gd = deriv(i(vo))
  let g0 = gd[80]
  let dev = abs(100*(gd/g0 - 1))
  meas dc devmax max dev from=-0.15 to=0.15
  let g0us = g0*1e6

  * differential output conductance, inputs at zero
  alter vid dc=0
  dc vo -0.01 0.01 0.01
  let gout = -1e6*(i(vo)[2] - i(vo)[0])/0.02
  setplot const
  if $rng = 01
    echo "vtune_gu_v = $&vmid"
    echo "gm0_us = $&dc1.g0us"
    echo "gm_dev_pct = $&dc1.devmax"
    echo "gout_us = $&dc2.gout"
  else
    echo "vtune_gu_r11_v = $&vmid"
    echo "gm_dev_r11_pct = $&dc1.devmax"
    echo "gout_r11_us = $&dc2.gout"
  end
  destroy all
end
.endc
.end
