* gmid: gm/Id sizing bench of the amplifier's two lvt devices over L (a make target, `make sizing`; no row).
*
* One W = 4 um device per L (0.35, 0.5, 0.8, 1.0 um) and per Vds (0.2, 0.4, 0.6 V); one gate sweep for all nfets
* (source at VSS) and one for all pfets (source at VDD). At the bias where gm/Id falls through 12 /V (moderate inversion,
* the inverters' region) it prints gm/gds and gm/(2 pi Cgg) in GHz, and the |Vgs| of that bias:
*   <n|p><L>_<Vds>_gmgds, <n|p><L>_<Vds>_ft_ghz, <n|p><L>_<Vds>_vgs
* Figures are from the kit's device models at the run's corner; junctions drawn as 0.29 um of diffusion.

VDD vdd 0 {vdd}
VGN gn 0 0.5
VSG vdd gp 0.5

Vn0p35_0p2 dn0p35_0p2 0 0.2
Xn0p35_0p2 dn0p35_0p2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p35_0p4 dn0p35_0p4 0 0.4
Xn0p35_0p4 dn0p35_0p4 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p35_0p6 dn0p35_0p6 0 0.6
Xn0p35_0p6 dn0p35_0p6 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p5_0p2 dn0p5_0p2 0 0.2
Xn0p5_0p2 dn0p5_0p2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p5_0p4 dn0p5_0p4 0 0.4
Xn0p5_0p4 dn0p5_0p4 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p5_0p6 dn0p5_0p6 0 0.6
Xn0p5_0p6 dn0p5_0p6 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p8_0p2 dn0p8_0p2 0 0.2
Xn0p8_0p2 dn0p8_0p2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p8_0p4 dn0p8_0p4 0 0.4
Xn0p8_0p4 dn0p8_0p4 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn0p8_0p6 dn0p8_0p6 0 0.6
Xn0p8_0p6 dn0p8_0p6 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn1p0_0p2 dn1p0_0p2 0 0.2
Xn1p0_0p2 dn1p0_0p2 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn1p0_0p4 dn1p0_0p4 0 0.4
Xn1p0_0p4 dn1p0_0p4 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vn1p0_0p6 dn1p0_0p6 0 0.6
Xn1p0_0p6 dn1p0_0p6 gn 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p35_0p2 dp0p35_0p2 0 {vdd-0.2}
Xp0p35_0p2 dp0p35_0p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p35_0p4 dp0p35_0p4 0 {vdd-0.4}
Xp0p35_0p4 dp0p35_0p4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p35_0p6 dp0p35_0p6 0 {vdd-0.6}
Xp0p35_0p6 dp0p35_0p6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p5_0p2 dp0p5_0p2 0 {vdd-0.2}
Xp0p5_0p2 dp0p5_0p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p5_0p4 dp0p5_0p4 0 {vdd-0.4}
Xp0p5_0p4 dp0p5_0p4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p5_0p6 dp0p5_0p6 0 {vdd-0.6}
Xp0p5_0p6 dp0p5_0p6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p8_0p2 dp0p8_0p2 0 {vdd-0.2}
Xp0p8_0p2 dp0p8_0p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p8_0p4 dp0p8_0p4 0 {vdd-0.4}
Xp0p8_0p4 dp0p8_0p4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp0p8_0p6 dp0p8_0p6 0 {vdd-0.6}
Xp0p8_0p6 dp0p8_0p6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp1p0_0p2 dp1p0_0p2 0 {vdd-0.2}
Xp1p0_0p2 dp1p0_0p2 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp1p0_0p4 dp1p0_0p4 0 {vdd-0.4}
Xp1p0_0p4 dp1p0_0p4 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vp1p0_0p6 dp1p0_0p6 0 {vdd-0.6}
Xp1p0_0p6 dp1p0_0p6 gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.save @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p35_0p2)
.save @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p35_0p4)
.save @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p35_0p6)
.save @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p5_0p2)
.save @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p5_0p4)
.save @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p5_0p6)
.save @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p8_0p2)
.save @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p8_0p4)
.save @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn0p8_0p6)
.save @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn1p0_0p2)
.save @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn1p0_0p4)
.save @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gds] @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] i(vn1p0_0p6)
.save @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p35_0p2)
.save @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p35_0p4)
.save @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p35_0p6)
.save @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p5_0p2)
.save @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p5_0p4)
.save @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p5_0p6)
.save @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p8_0p2)
.save @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p8_0p4)
.save @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp0p8_0p6)
.save @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp1p0_0p2)
.save @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp1p0_0p4)
.save @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gds] @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] i(vp1p0_0p6)
.save v(gn) v(gp) v(vdd)
.control
dc vgn 0 1.3 0.005
let gmid_n0p35_0p2 = @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p35_0p2))
let gmgds_n0p35_0p2 = @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p35_0p2 = @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p35_0p2 = v(gn)
meas dc v12_n0p35_0p2 when gmid_n0p35_0p2=12 fall=1
meas dc n0p35_0p2_gmgds find gmgds_n0p35_0p2 at=v12_n0p35_0p2
meas dc n0p35_0p2_ft_ghz find ft_n0p35_0p2 at=v12_n0p35_0p2
meas dc n0p35_0p2_vgs find vgs_n0p35_0p2 at=v12_n0p35_0p2
let gmid_n0p35_0p4 = @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p35_0p4))
let gmgds_n0p35_0p4 = @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p35_0p4 = @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p35_0p4 = v(gn)
meas dc v12_n0p35_0p4 when gmid_n0p35_0p4=12 fall=1
meas dc n0p35_0p4_gmgds find gmgds_n0p35_0p4 at=v12_n0p35_0p4
meas dc n0p35_0p4_ft_ghz find ft_n0p35_0p4 at=v12_n0p35_0p4
meas dc n0p35_0p4_vgs find vgs_n0p35_0p4 at=v12_n0p35_0p4
let gmid_n0p35_0p6 = @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p35_0p6))
let gmgds_n0p35_0p6 = @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p35_0p6 = @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p35_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p35_0p6 = v(gn)
meas dc v12_n0p35_0p6 when gmid_n0p35_0p6=12 fall=1
meas dc n0p35_0p6_gmgds find gmgds_n0p35_0p6 at=v12_n0p35_0p6
meas dc n0p35_0p6_ft_ghz find ft_n0p35_0p6 at=v12_n0p35_0p6
meas dc n0p35_0p6_vgs find vgs_n0p35_0p6 at=v12_n0p35_0p6
let gmid_n0p5_0p2 = @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p5_0p2))
let gmgds_n0p5_0p2 = @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p5_0p2 = @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p5_0p2 = v(gn)
meas dc v12_n0p5_0p2 when gmid_n0p5_0p2=12 fall=1
meas dc n0p5_0p2_gmgds find gmgds_n0p5_0p2 at=v12_n0p5_0p2
meas dc n0p5_0p2_ft_ghz find ft_n0p5_0p2 at=v12_n0p5_0p2
meas dc n0p5_0p2_vgs find vgs_n0p5_0p2 at=v12_n0p5_0p2
let gmid_n0p5_0p4 = @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p5_0p4))
let gmgds_n0p5_0p4 = @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p5_0p4 = @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p5_0p4 = v(gn)
meas dc v12_n0p5_0p4 when gmid_n0p5_0p4=12 fall=1
meas dc n0p5_0p4_gmgds find gmgds_n0p5_0p4 at=v12_n0p5_0p4
meas dc n0p5_0p4_ft_ghz find ft_n0p5_0p4 at=v12_n0p5_0p4
meas dc n0p5_0p4_vgs find vgs_n0p5_0p4 at=v12_n0p5_0p4
let gmid_n0p5_0p6 = @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p5_0p6))
let gmgds_n0p5_0p6 = @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p5_0p6 = @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p5_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p5_0p6 = v(gn)
meas dc v12_n0p5_0p6 when gmid_n0p5_0p6=12 fall=1
meas dc n0p5_0p6_gmgds find gmgds_n0p5_0p6 at=v12_n0p5_0p6
meas dc n0p5_0p6_ft_ghz find ft_n0p5_0p6 at=v12_n0p5_0p6
meas dc n0p5_0p6_vgs find vgs_n0p5_0p6 at=v12_n0p5_0p6
let gmid_n0p8_0p2 = @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p8_0p2))
let gmgds_n0p8_0p2 = @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p8_0p2 = @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p8_0p2 = v(gn)
meas dc v12_n0p8_0p2 when gmid_n0p8_0p2=12 fall=1
meas dc n0p8_0p2_gmgds find gmgds_n0p8_0p2 at=v12_n0p8_0p2
meas dc n0p8_0p2_ft_ghz find ft_n0p8_0p2 at=v12_n0p8_0p2
meas dc n0p8_0p2_vgs find vgs_n0p8_0p2 at=v12_n0p8_0p2
let gmid_n0p8_0p4 = @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p8_0p4))
let gmgds_n0p8_0p4 = @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p8_0p4 = @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p8_0p4 = v(gn)
meas dc v12_n0p8_0p4 when gmid_n0p8_0p4=12 fall=1
meas dc n0p8_0p4_gmgds find gmgds_n0p8_0p4 at=v12_n0p8_0p4
meas dc n0p8_0p4_ft_ghz find ft_n0p8_0p4 at=v12_n0p8_0p4
meas dc n0p8_0p4_vgs find vgs_n0p8_0p4 at=v12_n0p8_0p4
let gmid_n0p8_0p6 = @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn0p8_0p6))
let gmgds_n0p8_0p6 = @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n0p8_0p6 = @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn0p8_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n0p8_0p6 = v(gn)
meas dc v12_n0p8_0p6 when gmid_n0p8_0p6=12 fall=1
meas dc n0p8_0p6_gmgds find gmgds_n0p8_0p6 at=v12_n0p8_0p6
meas dc n0p8_0p6_ft_ghz find ft_n0p8_0p6 at=v12_n0p8_0p6
meas dc n0p8_0p6_vgs find vgs_n0p8_0p6 at=v12_n0p8_0p6
let gmid_n1p0_0p2 = @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn1p0_0p2))
let gmgds_n1p0_0p2 = @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n1p0_0p2 = @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p2.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n1p0_0p2 = v(gn)
meas dc v12_n1p0_0p2 when gmid_n1p0_0p2=12 fall=1
meas dc n1p0_0p2_gmgds find gmgds_n1p0_0p2 at=v12_n1p0_0p2
meas dc n1p0_0p2_ft_ghz find ft_n1p0_0p2 at=v12_n1p0_0p2
meas dc n1p0_0p2_vgs find vgs_n1p0_0p2 at=v12_n1p0_0p2
let gmid_n1p0_0p4 = @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn1p0_0p4))
let gmgds_n1p0_0p4 = @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n1p0_0p4 = @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p4.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n1p0_0p4 = v(gn)
meas dc v12_n1p0_0p4 when gmid_n1p0_0p4=12 fall=1
meas dc n1p0_0p4_gmgds find gmgds_n1p0_0p4 at=v12_n1p0_0p4
meas dc n1p0_0p4_ft_ghz find ft_n1p0_0p4 at=v12_n1p0_0p4
meas dc n1p0_0p4_vgs find vgs_n1p0_0p4 at=v12_n1p0_0p4
let gmid_n1p0_0p6 = @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / (-i(vn1p0_0p6))
let gmgds_n1p0_0p6 = @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gds]
let ft_n1p0_0p6 = @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[gm] / @m.xn1p0_0p6.msky130_fd_pr__nfet_01v8_lvt[cgg] / 6.2832e9
let vgs_n1p0_0p6 = v(gn)
meas dc v12_n1p0_0p6 when gmid_n1p0_0p6=12 fall=1
meas dc n1p0_0p6_gmgds find gmgds_n1p0_0p6 at=v12_n1p0_0p6
meas dc n1p0_0p6_ft_ghz find ft_n1p0_0p6 at=v12_n1p0_0p6
meas dc n1p0_0p6_vgs find vgs_n1p0_0p6 at=v12_n1p0_0p6
dc vsg 0 1.3 0.005
let gmid_p0p35_0p2 = @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p35_0p2))
let gmgds_p0p35_0p2 = @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p35_0p2 = @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p35_0p2 = (v(vdd)-v(gp))
meas dc v12_p0p35_0p2 when gmid_p0p35_0p2=12 fall=1
meas dc p0p35_0p2_gmgds find gmgds_p0p35_0p2 at=v12_p0p35_0p2
meas dc p0p35_0p2_ft_ghz find ft_p0p35_0p2 at=v12_p0p35_0p2
meas dc p0p35_0p2_vgs find vgs_p0p35_0p2 at=v12_p0p35_0p2
let gmid_p0p35_0p4 = @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p35_0p4))
let gmgds_p0p35_0p4 = @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p35_0p4 = @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p35_0p4 = (v(vdd)-v(gp))
meas dc v12_p0p35_0p4 when gmid_p0p35_0p4=12 fall=1
meas dc p0p35_0p4_gmgds find gmgds_p0p35_0p4 at=v12_p0p35_0p4
meas dc p0p35_0p4_ft_ghz find ft_p0p35_0p4 at=v12_p0p35_0p4
meas dc p0p35_0p4_vgs find vgs_p0p35_0p4 at=v12_p0p35_0p4
let gmid_p0p35_0p6 = @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p35_0p6))
let gmgds_p0p35_0p6 = @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p35_0p6 = @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p35_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p35_0p6 = (v(vdd)-v(gp))
meas dc v12_p0p35_0p6 when gmid_p0p35_0p6=12 fall=1
meas dc p0p35_0p6_gmgds find gmgds_p0p35_0p6 at=v12_p0p35_0p6
meas dc p0p35_0p6_ft_ghz find ft_p0p35_0p6 at=v12_p0p35_0p6
meas dc p0p35_0p6_vgs find vgs_p0p35_0p6 at=v12_p0p35_0p6
let gmid_p0p5_0p2 = @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p5_0p2))
let gmgds_p0p5_0p2 = @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p5_0p2 = @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p5_0p2 = (v(vdd)-v(gp))
meas dc v12_p0p5_0p2 when gmid_p0p5_0p2=12 fall=1
meas dc p0p5_0p2_gmgds find gmgds_p0p5_0p2 at=v12_p0p5_0p2
meas dc p0p5_0p2_ft_ghz find ft_p0p5_0p2 at=v12_p0p5_0p2
meas dc p0p5_0p2_vgs find vgs_p0p5_0p2 at=v12_p0p5_0p2
let gmid_p0p5_0p4 = @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p5_0p4))
let gmgds_p0p5_0p4 = @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p5_0p4 = @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p5_0p4 = (v(vdd)-v(gp))
meas dc v12_p0p5_0p4 when gmid_p0p5_0p4=12 fall=1
meas dc p0p5_0p4_gmgds find gmgds_p0p5_0p4 at=v12_p0p5_0p4
meas dc p0p5_0p4_ft_ghz find ft_p0p5_0p4 at=v12_p0p5_0p4
meas dc p0p5_0p4_vgs find vgs_p0p5_0p4 at=v12_p0p5_0p4
let gmid_p0p5_0p6 = @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p5_0p6))
let gmgds_p0p5_0p6 = @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p5_0p6 = @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p5_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p5_0p6 = (v(vdd)-v(gp))
meas dc v12_p0p5_0p6 when gmid_p0p5_0p6=12 fall=1
meas dc p0p5_0p6_gmgds find gmgds_p0p5_0p6 at=v12_p0p5_0p6
meas dc p0p5_0p6_ft_ghz find ft_p0p5_0p6 at=v12_p0p5_0p6
meas dc p0p5_0p6_vgs find vgs_p0p5_0p6 at=v12_p0p5_0p6
let gmid_p0p8_0p2 = @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p8_0p2))
let gmgds_p0p8_0p2 = @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p8_0p2 = @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p8_0p2 = (v(vdd)-v(gp))
meas dc v12_p0p8_0p2 when gmid_p0p8_0p2=12 fall=1
meas dc p0p8_0p2_gmgds find gmgds_p0p8_0p2 at=v12_p0p8_0p2
meas dc p0p8_0p2_ft_ghz find ft_p0p8_0p2 at=v12_p0p8_0p2
meas dc p0p8_0p2_vgs find vgs_p0p8_0p2 at=v12_p0p8_0p2
let gmid_p0p8_0p4 = @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p8_0p4))
let gmgds_p0p8_0p4 = @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p8_0p4 = @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p8_0p4 = (v(vdd)-v(gp))
meas dc v12_p0p8_0p4 when gmid_p0p8_0p4=12 fall=1
meas dc p0p8_0p4_gmgds find gmgds_p0p8_0p4 at=v12_p0p8_0p4
meas dc p0p8_0p4_ft_ghz find ft_p0p8_0p4 at=v12_p0p8_0p4
meas dc p0p8_0p4_vgs find vgs_p0p8_0p4 at=v12_p0p8_0p4
let gmid_p0p8_0p6 = @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp0p8_0p6))
let gmgds_p0p8_0p6 = @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p0p8_0p6 = @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp0p8_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p0p8_0p6 = (v(vdd)-v(gp))
meas dc v12_p0p8_0p6 when gmid_p0p8_0p6=12 fall=1
meas dc p0p8_0p6_gmgds find gmgds_p0p8_0p6 at=v12_p0p8_0p6
meas dc p0p8_0p6_ft_ghz find ft_p0p8_0p6 at=v12_p0p8_0p6
meas dc p0p8_0p6_vgs find vgs_p0p8_0p6 at=v12_p0p8_0p6
let gmid_p1p0_0p2 = @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp1p0_0p2))
let gmgds_p1p0_0p2 = @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p1p0_0p2 = @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p2.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p1p0_0p2 = (v(vdd)-v(gp))
meas dc v12_p1p0_0p2 when gmid_p1p0_0p2=12 fall=1
meas dc p1p0_0p2_gmgds find gmgds_p1p0_0p2 at=v12_p1p0_0p2
meas dc p1p0_0p2_ft_ghz find ft_p1p0_0p2 at=v12_p1p0_0p2
meas dc p1p0_0p2_vgs find vgs_p1p0_0p2 at=v12_p1p0_0p2
let gmid_p1p0_0p4 = @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp1p0_0p4))
let gmgds_p1p0_0p4 = @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p1p0_0p4 = @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p4.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p1p0_0p4 = (v(vdd)-v(gp))
meas dc v12_p1p0_0p4 when gmid_p1p0_0p4=12 fall=1
meas dc p1p0_0p4_gmgds find gmgds_p1p0_0p4 at=v12_p1p0_0p4
meas dc p1p0_0p4_ft_ghz find ft_p1p0_0p4 at=v12_p1p0_0p4
meas dc p1p0_0p4_vgs find vgs_p1p0_0p4 at=v12_p1p0_0p4
let gmid_p1p0_0p6 = @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / (i(vp1p0_0p6))
let gmgds_p1p0_0p6 = @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gds]
let ft_p1p0_0p6 = @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[gm] / @m.xp1p0_0p6.msky130_fd_pr__pfet_01v8_lvt[cgg] / 6.2832e9
let vgs_p1p0_0p6 = (v(vdd)-v(gp))
meas dc v12_p1p0_0p6 when gmid_p1p0_0p6=12 fall=1
meas dc p1p0_0p6_gmgds find gmgds_p1p0_0p6 at=v12_p1p0_0p6
meas dc p1p0_0p6_ft_ghz find ft_p1p0_0p6 at=v12_p1p0_0p6
meas dc p1p0_0p6_vgs find vgs_p1p0_0p6 at=v12_p1p0_0p6
.endc
.end
