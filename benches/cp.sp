charge pump bench, dc currents over the control range
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias_cp 50u

* static switch states
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vhold hold 0 0
vcap vcap 0 0.6
vvc vc 0 0.6

xdut up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp

.control
op
let vtop = v(vdd)
let supply = -i(vdd)*1e3
set vtop = $&vtop
set supply_ma = $&supply
let vhigh = vtop - 0.3
set points = ( 0.3 0.6 $&vhigh )
set worst = 0
foreach vset $points
  alter vvc dc = $vset
  alter vcap dc = $vset
  alter vup dc = $vtop
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $vtop
  op
  let iup = i(vvc)*1e6
  set iup = $&iup
  alter vup dc = 0
  alter vupb dc = $vtop
  alter vdn dc = $vtop
  alter vdnb dc = 0
  op
  let idn = -i(vvc)*1e6
  let iup = $iup
  let mis = 200*abs(iup - idn)/(iup + idn)
  let worst = $worst
  if mis > worst
    set worst = $&mis
  end
  echo "vc $vset iup $&iup idn $&idn mismatch $&mis"
  if $vset = 0.6
    set iup_ua = $&iup
    set idn_ua = $&idn
  end
end
echo "iup_ua = $iup_ua"
echo "idn_ua = $idn_ua"
echo "mismatch_pct = $worst"
echo "supply_ma = $supply_ma"
.endc
.end
