Hinrex stability bench: phase margin of the feedback amplifiers
.include $ROOT/cells/mixer.spice
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vpre pre 0 0
Vg g 0 {vdd}
xbias en vbn vb vbp vref bok vdd 0 bias
xlnta rfin rf fbs vbn vcm en pre vdd 0 lnta
xvcm en pre vcm vfbs cms cmok mip min mqp mqn outip outin outqp outqn pbus psens vdd 0 vcm
xmix rf g g g g mip mqp min mqn 0 0 mixer
xgmi mip min outip outin vb 0 vdd 0 bbgm
xgmq mqp mqn outqp outqn vb 0 vdd 0 bbgm
xc2ip outip 0 cap_cmim w=39.5u l=39.5u m=3
xc2in outin 0 cap_cmim w=39.5u l=39.5u m=3
xc2qp outqp 0 cap_cmim w=39.5u l=39.5u m=3
xc2qn outqn 0 cap_cmim w=39.5u l=39.5u m=3
* RF source: 50 ohm through the DC block, 200 fF pad
Rs src 0 50
Cblk src rfin 1
Cpad rfin 0 200f
* breaks (1 servo, 2 V_CM buffer, 3 precharge driver): vt_k from the driving net to the port
* (v(port) = v(net) + vt_k), it_k into the port
vt_1 fbs rf dc 0 ac 0
it_1 0 fbs dc 0 ac 0
vt_2 vfbs vcm dc 0 ac 0
it_2 0 vfbs dc 0 ac 0
vt_3 psens pbus dc 0 ac 0
it_3 0 psens dc 0 ac 0
.control
set num_threads=1
* loop: one break measured; prints pm_<name>_deg, fc_<name>_hz; guarded (no crossing: no figure)
define wrapd(x) (x - 360 * floor((x + 180) / 360))
let pm_min = 1000
let n_ok = 0
let n_loops = 0
op
let vdd_v = v(vdd)
set vddval = $&vdd_v
foreach mode 0 1
  if $mode = 1
    alter vpre dc = $vddval
  end
  op
  let vrf = v(rf)
  let vvcm = v(vcm)
  echo "mode pre=$mode: v(rf) = $&vrf, v(vcm) = $&vvcm"
  foreach lp 1 2 3
  let doit = 1
  if $mode = 0
    if $lp = 3
      let doit = 0
    end
  end
  if doit > 0
    set nm = servo
    if $lp = 2
      set nm = vbuf
    end
    if $lp = 3
      set nm = pre_drv
    end
    if $mode = 1
      if $lp = 1
        set nm = servo_pre
      end
      if $lp = 2
        set nm = vbuf_pre
      end
    end
    let n_loops = n_loops + 1
    alter vt_$lp acmag = 1
    ac dec 40 1e2 1e9
    let tvr = -v(rf) / v(fbs)
    if $lp = 2
      let tvr = -v(vcm) / v(vfbs)
    end
    if $lp = 3
      let tvr = -v(pbus) / v(psens)
    end
    set pv = $curplot
    alter vt_$lp acmag = 0
    alter it_$lp acmag = 1
    ac dec 40 1e2 1e9
    alter it_$lp acmag = 0
    let tv = {$pv}.tvr
    let ti = i(vt_$lp) / (1 - i(vt_$lp))
    let tl = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(tl)
    let tph = 180 / pi * cph(tl)
    let t_lo_db = tdb[0]
    let fa = -1
    let fb = -1
    meas ac fa when tdb=0 fall=1
    meas ac fb when tdb=0 fall=last
    let pa = 1e9
    let pb = 1e9
    if fa > 0
      meas ac pa find tph at=fa
      meas ac pb find tph at=fb
    end
    if pa < 1e8 & pb < 1e8
      let pma = 180 + pa
      let pmb = 180 + pb
      let pma = wrapd(pma)
      let pmb = wrapd(pmb)
      let pm = pma
      if pmb < pma
        let pm = pmb
      end
      echo "pm_{$nm}_deg = $&pm"
      echo "fc_{$nm}_hz = $&fa"
      echo "t_lf_{$nm}_db = $&t_lo_db"
      if pm < pm_min
        let pm_min = pm
      end
      let n_ok = n_ok + 1
    else
      echo "stability: loop $nm has no 0 dB crossing between 100 Hz and 1 GHz (|T| at 100 Hz $&t_lo_db dB): no figure"
    end
  end
  end
end
* bbgm's source regulator (I path; Q is its copy): injection at vbrk, a gate node, T = -v(vs)/v(vsn)
alter vpre dc = 0
op
let n_loops = n_loops + 1
alter @v.xgmi.vbrk[acmag] = 1
ac dec 40 1e2 1e9
let tl = -v(xgmi.vs) / v(xgmi.vsn)
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let t_lo_db = tdb[0]
let fa = -1
let fb = -1
meas ac fa when tdb=0 fall=1
meas ac fb when tdb=0 fall=last
let pa = 1e9
let pb = 1e9
if fa > 0
  meas ac pa find tph at=fa
  meas ac pb find tph at=fb
end
if pa < 1e8 & pb < 1e8
  let pma = wrapd(180 + pa)
  let pmb = wrapd(180 + pb)
  let pm = pma
  if pmb < pma
    let pm = pmb
  end
  echo "pm_bbgm_reg_deg = $&pm"
  echo "fc_bbgm_reg_hz = $&fa"
  echo "t_lf_bbgm_reg_db = $&t_lo_db"
  if pm < pm_min
    let pm_min = pm
  end
  let n_ok = n_ok + 1
else
  echo "stability: loop bbgm_reg has no 0 dB crossing between 100 Hz and 1 GHz (|T| at 100 Hz $&t_lo_db dB): no figure"
end
echo "loops measured: $&n_ok of $&n_loops"
* pm_deg only when every loop gave a figure
if n_ok = n_loops
  echo "pm_deg = $&pm_min"
end
shell sh $ROOT/benches/lib/cpu.sh
.endc
.end
