lin: static transfer of bias and csarray

* supplies and enable
Vdda vdda 0 {vdd}
Ven en 0 {vdd}

* reference
Iref 0 iref 502u
Rref iref 0 100k
Cref iref 0 1p

Xbias iref en vbn vbc vdda 0 bias
Xcs vbn vbc p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 p17 n17 p18 n18 p19 n19 p20 n20 p21 n21 p22 n22 p23 n23 p24 n24 p25 n25 p26 n26 p27 n27 p28 n28 p29 n29 p30 n30 p31 n31 p32 n32 p33 n33 p34 n34 p35 n35 p36 n36 p37 n37 p38 n38 p39 n39 p40 n40 p41 n41 p42 n42 p43 n43 p44 n44 p45 n45 p46 n46 p47 n47 p48 n48 p49 n49 p50 n50 p51 n51 p52 n52 p53 n53 p54 n54 p55 n55 p56 n56 p57 n57 p58 n58 p59 n59 p60 n60 p61 n61 p62 n62 p63 n63 pb1 nb1 pb0 nb0 outp outn vdda 0 csarray

* outputs into 50 ohm through ammeters
vmp loadp outp 0
vmn loadn outn 0
Rp vdda loadp 50
Rn vdda loadn 50

* switch gates from the swept code, at the driver's levels
Vcode code 0 0
Bp1 p1 0 V = v(code) > 3.5 ? {vdd} : 0
Bn1 n1 0 V = v(code) > 3.5 ? 0 : {vdd}
Bp2 p2 0 V = v(code) > 7.5 ? {vdd} : 0
Bn2 n2 0 V = v(code) > 7.5 ? 0 : {vdd}
Bp3 p3 0 V = v(code) > 11.5 ? {vdd} : 0
Bn3 n3 0 V = v(code) > 11.5 ? 0 : {vdd}
Bp4 p4 0 V = v(code) > 15.5 ? {vdd} : 0
Bn4 n4 0 V = v(code) > 15.5 ? 0 : {vdd}
Bp5 p5 0 V = v(code) > 19.5 ? {vdd} : 0
Bn5 n5 0 V = v(code) > 19.5 ? 0 : {vdd}
Bp6 p6 0 V = v(code) > 23.5 ? {vdd} : 0
Bn6 n6 0 V = v(code) > 23.5 ? 0 : {vdd}
Bp7 p7 0 V = v(code) > 27.5 ? {vdd} : 0
Bn7 n7 0 V = v(code) > 27.5 ? 0 : {vdd}
Bp8 p8 0 V = v(code) > 31.5 ? {vdd} : 0
Bn8 n8 0 V = v(code) > 31.5 ? 0 : {vdd}
Bp9 p9 0 V = v(code) > 35.5 ? {vdd} : 0
Bn9 n9 0 V = v(code) > 35.5 ? 0 : {vdd}
Bp10 p10 0 V = v(code) > 39.5 ? {vdd} : 0
Bn10 n10 0 V = v(code) > 39.5 ? 0 : {vdd}
Bp11 p11 0 V = v(code) > 43.5 ? {vdd} : 0
Bn11 n11 0 V = v(code) > 43.5 ? 0 : {vdd}
Bp12 p12 0 V = v(code) > 47.5 ? {vdd} : 0
Bn12 n12 0 V = v(code) > 47.5 ? 0 : {vdd}
Bp13 p13 0 V = v(code) > 51.5 ? {vdd} : 0
Bn13 n13 0 V = v(code) > 51.5 ? 0 : {vdd}
Bp14 p14 0 V = v(code) > 55.5 ? {vdd} : 0
Bn14 n14 0 V = v(code) > 55.5 ? 0 : {vdd}
Bp15 p15 0 V = v(code) > 59.5 ? {vdd} : 0
Bn15 n15 0 V = v(code) > 59.5 ? 0 : {vdd}
Bp16 p16 0 V = v(code) > 63.5 ? {vdd} : 0
Bn16 n16 0 V = v(code) > 63.5 ? 0 : {vdd}
Bp17 p17 0 V = v(code) > 67.5 ? {vdd} : 0
Bn17 n17 0 V = v(code) > 67.5 ? 0 : {vdd}
Bp18 p18 0 V = v(code) > 71.5 ? {vdd} : 0
Bn18 n18 0 V = v(code) > 71.5 ? 0 : {vdd}
Bp19 p19 0 V = v(code) > 75.5 ? {vdd} : 0
Bn19 n19 0 V = v(code) > 75.5 ? 0 : {vdd}
Bp20 p20 0 V = v(code) > 79.5 ? {vdd} : 0
Bn20 n20 0 V = v(code) > 79.5 ? 0 : {vdd}
Bp21 p21 0 V = v(code) > 83.5 ? {vdd} : 0
Bn21 n21 0 V = v(code) > 83.5 ? 0 : {vdd}
Bp22 p22 0 V = v(code) > 87.5 ? {vdd} : 0
Bn22 n22 0 V = v(code) > 87.5 ? 0 : {vdd}
Bp23 p23 0 V = v(code) > 91.5 ? {vdd} : 0
Bn23 n23 0 V = v(code) > 91.5 ? 0 : {vdd}
Bp24 p24 0 V = v(code) > 95.5 ? {vdd} : 0
Bn24 n24 0 V = v(code) > 95.5 ? 0 : {vdd}
Bp25 p25 0 V = v(code) > 99.5 ? {vdd} : 0
Bn25 n25 0 V = v(code) > 99.5 ? 0 : {vdd}
Bp26 p26 0 V = v(code) > 103.5 ? {vdd} : 0
Bn26 n26 0 V = v(code) > 103.5 ? 0 : {vdd}
Bp27 p27 0 V = v(code) > 107.5 ? {vdd} : 0
Bn27 n27 0 V = v(code) > 107.5 ? 0 : {vdd}
Bp28 p28 0 V = v(code) > 111.5 ? {vdd} : 0
Bn28 n28 0 V = v(code) > 111.5 ? 0 : {vdd}
Bp29 p29 0 V = v(code) > 115.5 ? {vdd} : 0
Bn29 n29 0 V = v(code) > 115.5 ? 0 : {vdd}
Bp30 p30 0 V = v(code) > 119.5 ? {vdd} : 0
Bn30 n30 0 V = v(code) > 119.5 ? 0 : {vdd}
Bp31 p31 0 V = v(code) > 123.5 ? {vdd} : 0
Bn31 n31 0 V = v(code) > 123.5 ? 0 : {vdd}
Bp32 p32 0 V = v(code) > 127.5 ? {vdd} : 0
Bn32 n32 0 V = v(code) > 127.5 ? 0 : {vdd}
Bp33 p33 0 V = v(code) > 131.5 ? {vdd} : 0
Bn33 n33 0 V = v(code) > 131.5 ? 0 : {vdd}
Bp34 p34 0 V = v(code) > 135.5 ? {vdd} : 0
Bn34 n34 0 V = v(code) > 135.5 ? 0 : {vdd}
Bp35 p35 0 V = v(code) > 139.5 ? {vdd} : 0
Bn35 n35 0 V = v(code) > 139.5 ? 0 : {vdd}
Bp36 p36 0 V = v(code) > 143.5 ? {vdd} : 0
Bn36 n36 0 V = v(code) > 143.5 ? 0 : {vdd}
Bp37 p37 0 V = v(code) > 147.5 ? {vdd} : 0
Bn37 n37 0 V = v(code) > 147.5 ? 0 : {vdd}
Bp38 p38 0 V = v(code) > 151.5 ? {vdd} : 0
Bn38 n38 0 V = v(code) > 151.5 ? 0 : {vdd}
Bp39 p39 0 V = v(code) > 155.5 ? {vdd} : 0
Bn39 n39 0 V = v(code) > 155.5 ? 0 : {vdd}
Bp40 p40 0 V = v(code) > 159.5 ? {vdd} : 0
Bn40 n40 0 V = v(code) > 159.5 ? 0 : {vdd}
Bp41 p41 0 V = v(code) > 163.5 ? {vdd} : 0
Bn41 n41 0 V = v(code) > 163.5 ? 0 : {vdd}
Bp42 p42 0 V = v(code) > 167.5 ? {vdd} : 0
Bn42 n42 0 V = v(code) > 167.5 ? 0 : {vdd}
Bp43 p43 0 V = v(code) > 171.5 ? {vdd} : 0
Bn43 n43 0 V = v(code) > 171.5 ? 0 : {vdd}
Bp44 p44 0 V = v(code) > 175.5 ? {vdd} : 0
Bn44 n44 0 V = v(code) > 175.5 ? 0 : {vdd}
Bp45 p45 0 V = v(code) > 179.5 ? {vdd} : 0
Bn45 n45 0 V = v(code) > 179.5 ? 0 : {vdd}
Bp46 p46 0 V = v(code) > 183.5 ? {vdd} : 0
Bn46 n46 0 V = v(code) > 183.5 ? 0 : {vdd}
Bp47 p47 0 V = v(code) > 187.5 ? {vdd} : 0
Bn47 n47 0 V = v(code) > 187.5 ? 0 : {vdd}
Bp48 p48 0 V = v(code) > 191.5 ? {vdd} : 0
Bn48 n48 0 V = v(code) > 191.5 ? 0 : {vdd}
Bp49 p49 0 V = v(code) > 195.5 ? {vdd} : 0
Bn49 n49 0 V = v(code) > 195.5 ? 0 : {vdd}
Bp50 p50 0 V = v(code) > 199.5 ? {vdd} : 0
Bn50 n50 0 V = v(code) > 199.5 ? 0 : {vdd}
Bp51 p51 0 V = v(code) > 203.5 ? {vdd} : 0
Bn51 n51 0 V = v(code) > 203.5 ? 0 : {vdd}
Bp52 p52 0 V = v(code) > 207.5 ? {vdd} : 0
Bn52 n52 0 V = v(code) > 207.5 ? 0 : {vdd}
Bp53 p53 0 V = v(code) > 211.5 ? {vdd} : 0
Bn53 n53 0 V = v(code) > 211.5 ? 0 : {vdd}
Bp54 p54 0 V = v(code) > 215.5 ? {vdd} : 0
Bn54 n54 0 V = v(code) > 215.5 ? 0 : {vdd}
Bp55 p55 0 V = v(code) > 219.5 ? {vdd} : 0
Bn55 n55 0 V = v(code) > 219.5 ? 0 : {vdd}
Bp56 p56 0 V = v(code) > 223.5 ? {vdd} : 0
Bn56 n56 0 V = v(code) > 223.5 ? 0 : {vdd}
Bp57 p57 0 V = v(code) > 227.5 ? {vdd} : 0
Bn57 n57 0 V = v(code) > 227.5 ? 0 : {vdd}
Bp58 p58 0 V = v(code) > 231.5 ? {vdd} : 0
Bn58 n58 0 V = v(code) > 231.5 ? 0 : {vdd}
Bp59 p59 0 V = v(code) > 235.5 ? {vdd} : 0
Bn59 n59 0 V = v(code) > 235.5 ? 0 : {vdd}
Bp60 p60 0 V = v(code) > 239.5 ? {vdd} : 0
Bn60 n60 0 V = v(code) > 239.5 ? 0 : {vdd}
Bp61 p61 0 V = v(code) > 243.5 ? {vdd} : 0
Bn61 n61 0 V = v(code) > 243.5 ? 0 : {vdd}
Bp62 p62 0 V = v(code) > 247.5 ? {vdd} : 0
Bn62 n62 0 V = v(code) > 247.5 ? 0 : {vdd}
Bp63 p63 0 V = v(code) > 251.5 ? {vdd} : 0
Bn63 n63 0 V = v(code) > 251.5 ? 0 : {vdd}
Bpb1 pb1 0 V = floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01) > 0.5 ? {vdd} : 0
Bnb1 nb1 0 V = floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01) > 0.5 ? 0 : {vdd}
Bpb0 pb0 0 V = floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01) > 0.5 ? {vdd} : 0
Bnb0 nb0 0 V = floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01) > 0.5 ? 0 : {vdd}

.control
save i(vmp) i(vmn)
dc Vcode 0 255 1
wrdata lin.dat i(vmp) i(vmn)
.endc
.end
