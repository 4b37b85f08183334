LVT device current per micron at low gate drive

* 10 um devices, |Vds| = Vin, source and body tied
vd nd 0 0.1
vg ng 0 0
vn1 nd dn1 0
vn2 nd dn2 0
xn1 dn1 ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xn2 dn2 ng 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

vs ps 0 0.4
vpd pd 0 0.3
vpg pg 0 0.4
vp1 ps sp1 0
vp2 ps sp2 0
xp1 pd pg sp1 ps sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xp2 pd pg sp2 ps sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

.control
foreach vin 0.1 0.2
  foreach share 0 1 2
    let vgs = $vin * $share
    alter vd dc = $vin
    alter vg dc = vgs
    alter vpd dc = 0.4 - $vin
    alter vpg dc = 0.4 - vgs
    op
    let mv = $vin * 1000
    let n015 = i(vn1) / 10
    let n050 = i(vn2) / 10
    let p035 = i(vp1) / 10
    let p050 = i(vp2) / 10
    echo "n015_vin{$&mv}_vgs$share = $&n015"
    echo "n050_vin{$&mv}_vgs$share = $&n050"
    echo "p035_vin{$&mv}_vgs$share = $&p035"
    echo "p050_vin{$&mv}_vgs$share = $&p050"
  end
end
.endc
.end
