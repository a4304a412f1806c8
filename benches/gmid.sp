* gm/ID characterisation of sg13_lv
.param w=20u nf=10
XN1 dn1 g  0   0   sg13_lv_nmos w={w}  l=0.13u ng={nf}
XN2 dn2 g  0   0   sg13_lv_nmos w={w}  l=0.2u  ng={nf}
XN3 dn3 g  0   0   sg13_lv_nmos w={w}  l=0.3u  ng={nf}
XN4 dn4 g  0   0   sg13_lv_nmos w={w}  l=0.5u  ng={nf}
XN5 dn5 g  0   0   sg13_lv_nmos w=2u   l=1u    ng=1
XP1 dp1 gp vdd vdd sg13_lv_pmos w={w}  l=0.13u ng={nf}
XP2 dp2 gp vdd vdd sg13_lv_pmos w={w}  l=0.2u  ng={nf}
XP3 dp3 gp vdd vdd sg13_lv_pmos w={w}  l=0.3u  ng={nf}
XP4 dp4 gp vdd vdd sg13_lv_pmos w={w}  l=0.5u  ng={nf}
XP5 dp5 gp vdd vdd sg13_lv_pmos w=4u   l=1u    ng=1
vdd vdd 0 {vdd}
vg  g  0 0.5
vgp gp vdd -0.5
vdn1 dn1 0 0.3
vdn2 dn2 0 0.3
vdn3 dn3 0 0.3
vdn4 dn4 0 0.3
vdn5 dn5 0 0.3
vdp1 dp1 0 {vdd-0.9}
vdp2 dp2 0 {vdd-0.9}
vdp3 dp3 0 {vdd-0.9}
vdp4 dp4 0 {vdd-0.9}
vdp5 dp5 0 {vdd-0.9}
.control
set num_threads=1
let kt4 = 4*1.380649e-23*(273.15+27)
set gmidn = 9
set gmidp = 6.5
* one sweep per polarity; VGS (VSG for PMOS) from 0.15 to 1.0 V
save v(g)
foreach d n1 n2 n3 n4 n5
  save @n.x{$d}.nsg13_lv_nmos[gm] @n.x{$d}.nsg13_lv_nmos[ids] @n.x{$d}.nsg13_lv_nmos[gds] @n.x{$d}.nsg13_lv_nmos[cgg] @n.x{$d}.nsg13_lv_nmos[cgsol] @n.x{$d}.nsg13_lv_nmos[cgdol] @n.x{$d}.nsg13_lv_nmos[cjd] @n.x{$d}.nsg13_lv_nmos[sid] @n.x{$d}.nsg13_lv_nmos[w]
end
dc vg 0.15 1.0 0.005
echo "NMOS, VDS = 0.3 V"
foreach d n1 n2 n3 n4 n5
  let gm = @n.x{$d}.nsg13_lv_nmos[gm]
  let id = @n.x{$d}.nsg13_lv_nmos[ids]
  let gmid = gm/id
  let idw = id/@n.x{$d}.nsg13_lv_nmos[w]
  let av = gm/@n.x{$d}.nsg13_lv_nmos[gds]
  let ft = gm/(2*pi*(@n.x{$d}.nsg13_lv_nmos[cgg]+@n.x{$d}.nsg13_lv_nmos[cgsol]+@n.x{$d}.nsg13_lv_nmos[cgdol]))
  let cdw = (@n.x{$d}.nsg13_lv_nmos[cjd]+@n.x{$d}.nsg13_lv_nmos[cgdol])/@n.x{$d}.nsg13_lv_nmos[w]
  let eta = @n.x{$d}.nsg13_lv_nmos[sid]/(kt4*gm)
  let vgs = v(g)
  foreach t 6 8 10 12 15 18
    let k = mean(gmid gt $t)*length(gmid)
    let r_vgs = vgs[k]
    let r_idw = idw[k]
    let r_av = av[k]
    let r_ft = ft[k]*1e-9
    let r_cdw = cdw[k]*1e9
    let r_eta = eta[k]
    echo "x$d gm/ID $t: vgs $&r_vgs  id/w $&r_idw uA/um  gm/gds $&r_av  fT $&r_ft GHz  cjd+cgdol $&r_cdw fF/um  eta $&r_eta"
  end
end
* the LNTA NMOS (XN1) at its gm/ID, kept in shell variables across plots
let gm = @n.xn1.nsg13_lv_nmos[gm]
let gmid = gm/@n.xn1.nsg13_lv_nmos[ids]
let k = mean(gmid gt $gmidn)*length(gmid)
let eta = @n.xn1.nsg13_lv_nmos[sid]/(kt4*gm)
let idw = @n.xn1.nsg13_lv_nmos[ids]/@n.xn1.nsg13_lv_nmos[w]
let r_eta = eta[k]
let r_idw = idw[k]
set eta_n = $&r_eta
set idw_n = $&r_idw
save v(gp) v(vdd)
foreach d p1 p2 p3 p4 p5
  save @n.x{$d}.nsg13_lv_pmos[gm] @n.x{$d}.nsg13_lv_pmos[ids] @n.x{$d}.nsg13_lv_pmos[gds] @n.x{$d}.nsg13_lv_pmos[cgg] @n.x{$d}.nsg13_lv_pmos[cgsol] @n.x{$d}.nsg13_lv_pmos[cgdol] @n.x{$d}.nsg13_lv_pmos[cjd] @n.x{$d}.nsg13_lv_pmos[sid] @n.x{$d}.nsg13_lv_pmos[w]
end
dc vgp -0.15 -1.0 -0.005
echo "PMOS, VSD = 0.9 V"
foreach d p1 p2 p3 p4 p5
  let gm = @n.x{$d}.nsg13_lv_pmos[gm]
  let id = @n.x{$d}.nsg13_lv_pmos[ids]
  let gmid = gm/abs(id)
  let idw = abs(id)/@n.x{$d}.nsg13_lv_pmos[w]
  let av = gm/@n.x{$d}.nsg13_lv_pmos[gds]
  let ft = gm/(2*pi*(@n.x{$d}.nsg13_lv_pmos[cgg]+@n.x{$d}.nsg13_lv_pmos[cgsol]+@n.x{$d}.nsg13_lv_pmos[cgdol]))
  let cdw = (@n.x{$d}.nsg13_lv_pmos[cjd]+@n.x{$d}.nsg13_lv_pmos[cgdol])/@n.x{$d}.nsg13_lv_pmos[w]
  let eta = @n.x{$d}.nsg13_lv_pmos[sid]/(kt4*gm)
  let vgs = v(vdd)-v(gp)
  foreach t 6 8 10 12 15 18
    let k = mean(gmid gt $t)*length(gmid)
    let r_vgs = vgs[k]
    let r_idw = idw[k]
    let r_av = av[k]
    let r_ft = ft[k]*1e-9
    let r_cdw = cdw[k]*1e9
    let r_eta = eta[k]
    echo "x$d gm/ID $t: vgs $&r_vgs  id/w $&r_idw uA/um  gm/gds $&r_av  fT $&r_ft GHz  cjd+cgdol $&r_cdw fF/um  eta $&r_eta"
  end
end
let gm = @n.xp1.nsg13_lv_pmos[gm]
let gmid = gm/abs(@n.xp1.nsg13_lv_pmos[ids])
let k = mean(gmid gt $gmidp)*length(gmid)
let eta = @n.xp1.nsg13_lv_pmos[sid]/(kt4*gm)
let idw = abs(@n.xp1.nsg13_lv_pmos[ids])/@n.xp1.nsg13_lv_pmos[w]
let eta_p = eta[k]
let idw_p = idw[k]
* Eq. 20 of the method, g_m > eta/(R_s (F - 1)), for the inverter: both devices carry the same current,
* so the input-referred noise is 4kT (eta_n gmn + eta_p gmp)/gm1^2 and eta is the gm-weighted mean.
* R_s = 50 ohm, F_LNTA - 1 = 0.5 (the LNTA's share of F1 = 2).
let eta_n = $eta_n
let idw_n = $idw_n
let wn = $gmidn/($gmidn+$gmidp)
let eta_inv = wn*eta_n + (1-wn)*eta_p
let gm1_min_ms = 1e3*eta_inv/(50*0.5)
echo "eta_n = $&eta_n"
echo "eta_p = $&eta_p"
echo "eta_inv = $&eta_inv"
echo "idw_n_uA_um = $&idw_n"
echo "idw_p_uA_um = $&idw_p"
echo "gm1_min_ms = $&gm1_min_ms"
.endc
.end
