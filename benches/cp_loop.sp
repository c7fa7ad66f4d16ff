charge pump bench, replica loop gain and phase margin over the control range
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ibias vddb ibias_cp 50u

* pump idle, as between comparisons in lock
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 {vdd}
vhold hold 0 0
.param vcf=0.5
vcap vcap 0 {vcf*vdd}
vvc vc 0 {vcf*vdd}

xdut up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp

.control
* loop gain by voltage and current injection at a probe in each loop (double injection, exact
* with loading on both sides of the probe), then the margin at 0 db: the replica loop at the
* error amplifier's output, the dummy buffer at its amplifier's input, the sink reference loop at
* the sink amplifier's output
foreach vcf 0.35 0.5 0.65
  foreach which 1 2 3
    destroy all
    alterparam vcf = $vcf
    reset
    if $which = 1
      set loop = replica
      set probe = vprb
      set current = iprb
      set node = vbp
    end
    if $which = 2
      set loop = dummy
      set probe = vprb2
      set current = iprb2
      set node = vdum
    end
    if $which = 3
      set loop = sink
      set probe = vprb3
      set current = iprb3
      set node = vbn
    end
    alter v.xdut.$probe acmag=1
    ac dec 40 10k 10g
    let vu = v(xdut.$node)
    let iu = i(v.xdut.$probe)
    alter v.xdut.$probe acmag=0
    alter i.xdut.$current acmag=1
    ac dec 40 10k 10g
    let t = -1/(1-1/(2*(ac1.iu*v(xdut.$node)-ac1.vu*i(v.xdut.$probe))+ac1.vu+i(v.xdut.$probe)))
    let gain_db = db(t)
    let phase_deg = 180/pi*cph(t)
    meas ac crossing when gain_db=0 fall=1
    meas ac phase_at find phase_deg at=crossing
    meas ac dc_gain find gain_db at=10e3
    let margin = 180 + phase_at
    let crossing_mhz = crossing/1e6
    echo "$loop loop at vc $vcf vdd: loop gain $&dc_gain db, crossing $&crossing_mhz mhz"
    echo "$loop{_}margin_deg = $&margin"
    alter i.xdut.$current acmag=0
  end
end
.endc
.end
