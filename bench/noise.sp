* noise bench

* ---- Include: none (signoff supplies models, corner, temperature and the cells)

* ---- Options ----
.option method=gear
* 1 TOhm from every node to ground: the preamp's storage nodes float with AZ = 0 (an off hv switch); the
* operating point needs a DC path (6 s on 6 pF; nothing at 1 kHz and up)
.options rshunt=1e12
* Newton's iteration limit for an operating point (100 by default): B0's cdac, its top plates held at
* 0 V, needs more from the nodesets, and gmin stepping would lose the chain's state
.options itl1=2000

* ---- Parameters ----
* the top plates' common mode during conversion: alpha (VREF_cm - VIN_cm), about 0.5 V
.param vtop=0.5
* the reference levels and the input common mode
.param vrp=0.80 vrn=0.745
* the latch's evaluation-phase drain level (its input CM, VB, is the preamp's own, set below)
.param vx=0.2
* F: the shunt's current and its low end (top plates near vtop at the +4 A code)
.param ish=4 vcm=0.2
* the preamps' bias and the latch's input level: F's IB_PRE and VB, set from the start-up transient
.param ipre=5u vbl=0.3
* F: 1 while the chain starts up, 0 after
.param ramped=1
* Nodesets of the chain and of the DACs, filled from a start-up transient in the control block. From
* zero the self-biased loop's operating point fails (npn13G2 self-heating) or lands on the dead state,
* and each cdac needs gmin stepping, which the chain does not survive.
.param n1=0 n2=0 n3=0 n4=0 n5=0 n6=0 n7=0 n8=0 n9=0 n10=0 n11=0 n12=0 n13=0 n14=0 n15=0 n16=0 n17=0
.param n18=0 n19=0 n20=0 n21=0 n22=0 n23=0 n24=0 n25=0 n26=0 n27=0 n28=0 n29=0 n30=0 n31=0 n32=0
.param n33=0 n34=0 n35=0 n36=0 n37=0 n38=0 n39=0 n40=0 n41=0 n42=0 n43=0 n44=0 n45=0 n46=0 n47=0
.param n48=0 n49=0 n50=0 n51=0 n52=0 n53=0 n54=0 n55=0 n56=0 n57=0 n58=0 n59=0 n60=0 n61=0 n62=0
.param n63=0 n64=0 n65=0 n66=0 n67=0 n68=0 n69=0 n70=0 n71=0 n72=0 n73=0 n74=0 n75=0 n76=0 n77=0
.param n78=0 n79=0 n80=0 n81=0 n82=0 n83=0 n84=0 n85=0 n86=0 n87=0 n88=0 n89=0 n90=0 n91=0 n92=0
.param n93=0 n94=0 n95=0 n96=0 n97=0 n98=0 n99=0 n100=0 n101=0 n102=0 n103=0 n104=0 n105=0 n106=0
.param n107=0 n108=0 n109=0 n110=0 n111=0 n112=0 n113=0 n114=0 n115=0 n116=0 n117=0 n118=0 n119=0
.param n120=0 n121=0 n122=0 n123=0 n124=0 n125=0 n126=0 n127=0 n128=0 n129=0 n130=0 n131=0 n132=0
.param n133=0 n134=0 n135=0 n136=0 n137=0 n138=0 n139=0 n140=0 n141=0 n142=0 n143=0 n144=0 n145=0
.param n146=0 n147=0 n148=0 n149=0 n150=0 n151=0 n152=0 n153=0 n154=0 n155=0 n156=0 n157=0 n158=0
.param n159=0 n160=0 n161=0 n162=0 n163=0 n164=0 n165=0 n166=0 n167=0 n168=0 n169=0 n170=0 n171=0
.param n172=0 n173=0 n174=0 n175=0 n176=0 n177=0 n178=0 n179=0 n180=0 n181=0 n182=0 n183=0 n184=0
.param n185=0 n186=0 n187=0 n188=0 n189=0 n190=0 n191=0 n192=0 n193=0 n194=0 n195=0 n196=0 n197=0
.param n198=0 n199=0 n200=0 n201=0 n202=0 n203=0 n204=0 n205=0 n206=0 n207=0 n208=0 n209=0 n210=0
.param n211=0 n212=0 n213=0 n214=0 n215=0 n216=0 n217=0 n218=0 n219=0 n220=0 n221=0 n222=0 n223=0
.param n224=0 n225=0 n226=0 n227=0 n228=0 n229=0 n230=0 n231=0 n232=0 n233=0 n234=0 n235=0 n236=0
.param n237=0 n238=0 n239=0 n240=0 n241=0 n242=0 n243=0 n244=0 n245=0 n246=0 n247=0 n248=0 n249=0
.param n250=0 n251=0 n252=0 n253=0 n254=0 n255=0 n256=0 n257=0 n258=0 n259=0 n260=0 n261=0 n262=0
.param n263=0 n264=0 n265=0 n266=0 n267=0 n268=0 n269=0 n270=0 n271=0 n272=0 n273=0 n274=0 n275=0
.param n276=0 n277=0 n278=0 n279=0 n280=0 n281=0 n282=0 n283=0 n284=0 n285=0 n286=0 n287=0 n288=0
.param n289=0 n290=0 n291=0 n292=0 n293=0 n294=0 n295=0 n296=0 n297=0 n298=0 n299=0 n300=0 n301=0
.param n302=0 n303=0 n304=0 n305=0 n306=0 n307=0 n308=0 n309=0 n310=0 n311=0 n312=0 n313=0 n314=0
.param n315=0 n316=0 n317=0 n318=0 n319=0 n320=0 n321=0 n322=0 n323=0 n324=0 n325=0 n326=0 n327=0
.param n328=0 n329=0 n330=0 n331=0 n332=0 n333=0 n334=0 n335=0 n336=0 n337=0 n338=0 n339=0 n340=0
.param n341=0 n342=0 n343=0 n344=0 n345=0 n346=0 n347=0 n348=0 n349=0 n350=0 n351=0 n352=0 n353=0
.param n354=0 n355=0 n356=0 n357=0 n358=0 n359=0 n360=0 n361=0 n362=0 n363=0 n364=0 n365=0 n366=0
.param n367=0 n368=0 n369=0 n370=0 n371=0 n372=0 n373=0 n374=0 n375=0 n376=0 n377=0 n378=0 n379=0
.param n380=0 n381=0 n382=0 n383=0 n384=0 n385=0 n386=0 n387=0 n388=0 n389=0 n390=0 n391=0 n392=0
.param n393=0 n394=0 n395=0 n396=0 n397=0 n398=0 n399=0 n400=0 n401=0 n402=0 n403=0 n404=0 n405=0
.param n406=0 n407=0 n408=0 n409=0 n410=0 n411=0 n412=0 n413=0 n414=0 n415=0 n416=0 n417=0 n418=0
.param n419=0 n420=0 n421=0 n422=0 n423=0 n424=0 n425=0 n426=0 n427=0
.nodeset v(fb0)={n1} v(fb1)={n2} v(fbo)={n3} v(fibn)={n4} v(fibp)={n5} v(fibpre)={n6}
.nodeset v(fibprea)={n7} v(finn)={n8} v(finp)={n9} v(fln)={n10} v(flp)={n11} v(fon)={n12}
.nodeset v(fop)={n13} v(fpdbh)={n14} v(fpdh)={n15} v(fpg)={n16} v(frn)={n17} v(frp)={n18}
.nodeset v(fshn)={n19} v(fshp)={n20} v(ftcm)={n21} v(ftn)={n22} v(ftp)={n23} v(fvn)={n24}
.nodeset v(fvp)={n25} v(xfbias.ba)={n26} v(xfbias.bd)={n27} v(xfbias.cb)={n28} v(xfbias.cp)={n29}
.nodeset v(xfbias.cr)={n30} v(xfbias.eb)={n31} v(xfbias.em)={n32} v(xfbias.nc)={n33}
.nodeset v(xfbias.pc)={n34} v(xfbias.sa)={n35} v(xfbias.sb)={n36} v(xfbias.sobn)={n37}
.nodeset v(xfbias.sobp)={n38} v(xfbias.son)={n39} v(xfbias.sop)={n40} v(xfbias.sr)={n41}
.nodeset v(xfbias.u)={n42} v(xfbias.x)={n43} v(xfbias.xqa.t)={n44} v(xfbias.xqb1.t)={n45}
.nodeset v(xfbias.xqb2.t)={n46} v(xfbias.xqb3.t)={n47} v(xfbias.xqb4.t)={n48} v(xfbias.xqb5.t)={n49}
.nodeset v(xfbias.xqb6.t)={n50} v(xfbias.xqb7.t)={n51} v(xfbias.xqb8.t)={n52} v(xfbias.xqd.t)={n53}
.nodeset v(xfbias.xqp1.t)={n54} v(xfbias.xqp2.t)={n55} v(xfbias.xqp3.t)={n56} v(xfbias.xqp4.t)={n57}
.nodeset v(xfbias.xqp5.t)={n58} v(xfbias.xqp6.t)={n59} v(xfbias.xqp7.t)={n60} v(xfbias.xqp8.t)={n61}
.nodeset v(xfbias.xqr.t)={n62} v(xfbn.f1)={n63} v(xfbn.f2)={n64} v(xfbn.na)={n65} v(xfbn.o1)={n66}
.nodeset v(xfbn.p1)={n67} v(xfbn.p2)={n68} v(xfbn.pd)={n69} v(xfbn.tail)={n70} v(xfbn.vbn)={n71}
.nodeset v(xfbn.vbp)={n72} v(xfbn.vcn)={n73} v(xfbn.vcp)={n74} v(xfbn.vr)={n75} v(xfbp.f1)={n76}
.nodeset v(xfbp.f2)={n77} v(xfbp.na)={n78} v(xfbp.o1)={n79} v(xfbp.p1)={n80} v(xfbp.p2)={n81}
.nodeset v(xfbp.pd)={n82} v(xfbp.tail)={n83} v(xfbp.vbn)={n84} v(xfbp.vbp)={n85} v(xfbp.vcn)={n86}
.nodeset v(xfbp.vcp)={n87} v(xfbp.vr)={n88} v(xfcore.xc.en)={n89} v(xfcore.xc.ep)={n90}
.nodeset v(xfcore.xc.x2.t)={n91} v(xfcore.xc.x3.t)={n92} v(xfcore.xc.x4.t)={n93}
.nodeset v(xfcore.xc.x5.t)={n94} v(xfcore.xc.x6.t)={n95} v(xfcore.xc.x7.t)={n96}
.nodeset v(xfcore.xc.x8.t)={n97} v(xfcore.xc.x9.t)={n98} v(xfcore.xc.xq1.t)={n99}
.nodeset v(xfdac.botn0)={n100} v(xfdac.botn1)={n101} v(xfdac.botn2)={n102} v(xfdac.botn3)={n103}
.nodeset v(xfdac.botn4)={n104} v(xfdac.botn5)={n105} v(xfdac.botn6)={n106} v(xfdac.botn7)={n107}
.nodeset v(xfdac.botn8)={n108} v(xfdac.botn9)={n109} v(xfdac.botnd)={n110} v(xfdac.botp0)={n111}
.nodeset v(xfdac.botp1)={n112} v(xfdac.botp2)={n113} v(xfdac.botp3)={n114} v(xfdac.botp4)={n115}
.nodeset v(xfdac.botp5)={n116} v(xfdac.botp6)={n117} v(xfdac.botp7)={n118} v(xfdac.botp8)={n119}
.nodeset v(xfdac.botp9)={n120} v(xfdac.botpd)={n121} v(xfdac.gh0)={n122} v(xfdac.gh1)={n123}
.nodeset v(xfdac.gh2)={n124} v(xfdac.gh3)={n125} v(xfdac.gh4)={n126} v(xfdac.gh5)={n127}
.nodeset v(xfdac.gh6)={n128} v(xfdac.gh7)={n129} v(xfdac.gh8)={n130} v(xfdac.gh9)={n131}
.nodeset v(xfdac.gl0)={n132} v(xfdac.gl1)={n133} v(xfdac.gl2)={n134} v(xfdac.gl3)={n135}
.nodeset v(xfdac.gl4)={n136} v(xfdac.gl5)={n137} v(xfdac.gl6)={n138} v(xfdac.gl7)={n139}
.nodeset v(xfdac.gl8)={n140} v(xfdac.gl9)={n141} v(xfdac.in_en)={n142} v(xfdac.in_enb)={n143}
.nodeset v(xfdac.mgh0_m)={n144} v(xfdac.mgh1_m)={n145} v(xfdac.mgh2_m)={n146} v(xfdac.mgh3_m)={n147}
.nodeset v(xfdac.mgh4_m)={n148} v(xfdac.mgh5_m)={n149} v(xfdac.mgh6_m)={n150} v(xfdac.mgh7_m)={n151}
.nodeset v(xfdac.mgh8_m)={n152} v(xfdac.mgh9_m)={n153} v(xfdac.mgl0_m)={n154} v(xfdac.mgl1_m)={n155}
.nodeset v(xfdac.mgl2_m)={n156} v(xfdac.mgl3_m)={n157} v(xfdac.mgl4_m)={n158} v(xfdac.mgl5_m)={n159}
.nodeset v(xfdac.mgl6_m)={n160} v(xfdac.mgl7_m)={n161} v(xfdac.mgl8_m)={n162} v(xfdac.mgl9_m)={n163}
.nodeset v(xfdac.mie_m)={n164} v(xfdac.mre_m)={n165} v(xfdac.mre_t)={n166} v(xfdac.ref_en)={n167}
.nodeset v(xfdac.ref_enb)={n168} v(xfdac.ren0)={n169} v(xfdac.sbd1)={n170} v(xfdac.sbd2)={n171}
.nodeset v(xfdac.sbd3)={n172} v(xfdac.smp_bd)={n173} v(xfdac.smp_tb)={n174} v(xfdac.top_en)={n175}
.nodeset v(xflat.clkb)={n176} v(xflat.nn)={n177} v(xflat.np)={n178} v(xflat.o1)={n179}
.nodeset v(xflat.o2)={n180} v(xflat.r1)={n181} v(xflat.r2)={n182} v(xflat.rb)={n183}
.nodeset v(xflat.s2)={n184} v(xflat.sb)={n185} v(xflat.tail)={n186} v(xflat.x1)={n187}
.nodeset v(xflat.x2)={n188} v(xfls.inb)={n189} v(xfls.xb)={n190} v(xfls.xo)={n191}
.nodeset v(xfpre.azh)={n192} v(xfpre.azx)={n193} v(xfpre.on)={n194} v(xfpre.op)={n195}
.nodeset v(xfpre.sn)={n196} v(xfpre.sp)={n197} v(xfpre.tail)={n198} v(xfpre.vb)={n199}
.nodeset v(xa.botn0)={n200} v(xa.botn1)={n201} v(xa.botn2)={n202} v(xa.botn3)={n203}
.nodeset v(xa.botn4)={n204} v(xa.botn5)={n205} v(xa.botn6)={n206} v(xa.botn7)={n207}
.nodeset v(xa.botn8)={n208} v(xa.botn9)={n209} v(xa.botnd)={n210} v(xa.botp0)={n211}
.nodeset v(xa.botp1)={n212} v(xa.botp2)={n213} v(xa.botp3)={n214} v(xa.botp4)={n215}
.nodeset v(xa.botp5)={n216} v(xa.botp6)={n217} v(xa.botp7)={n218} v(xa.botp8)={n219}
.nodeset v(xa.botp9)={n220} v(xa.botpd)={n221} v(xa.gh0)={n222} v(xa.gh1)={n223} v(xa.gh2)={n224}
.nodeset v(xa.gh3)={n225} v(xa.gh4)={n226} v(xa.gh5)={n227} v(xa.gh6)={n228} v(xa.gh7)={n229}
.nodeset v(xa.gh8)={n230} v(xa.gh9)={n231} v(xa.gl0)={n232} v(xa.gl1)={n233} v(xa.gl2)={n234}
.nodeset v(xa.gl3)={n235} v(xa.gl4)={n236} v(xa.gl5)={n237} v(xa.gl6)={n238} v(xa.gl7)={n239}
.nodeset v(xa.gl8)={n240} v(xa.gl9)={n241} v(xa.in_en)={n242} v(xa.in_enb)={n243}
.nodeset v(xa.mgh0_m)={n244} v(xa.mgh1_m)={n245} v(xa.mgh2_m)={n246} v(xa.mgh3_m)={n247}
.nodeset v(xa.mgh4_m)={n248} v(xa.mgh5_m)={n249} v(xa.mgh6_m)={n250} v(xa.mgh7_m)={n251}
.nodeset v(xa.mgh8_m)={n252} v(xa.mgh9_m)={n253} v(xa.mgl0_m)={n254} v(xa.mgl1_m)={n255}
.nodeset v(xa.mgl2_m)={n256} v(xa.mgl3_m)={n257} v(xa.mgl4_m)={n258} v(xa.mgl5_m)={n259}
.nodeset v(xa.mgl6_m)={n260} v(xa.mgl7_m)={n261} v(xa.mgl8_m)={n262} v(xa.mgl9_m)={n263}
.nodeset v(xa.mie_m)={n264} v(xa.mre_m)={n265} v(xa.mre_t)={n266} v(xa.ref_en)={n267}
.nodeset v(xa.ref_enb)={n268} v(xa.ren0)={n269} v(xa.sbd1)={n270} v(xa.sbd2)={n271}
.nodeset v(xa.sbd3)={n272} v(xa.smp_bd)={n273} v(xa.smp_tb)={n274} v(xa.top_en)={n275}
.nodeset v(xb.botn0)={n276} v(xb.botn1)={n277} v(xb.botn2)={n278} v(xb.botn3)={n279}
.nodeset v(xb.botn4)={n280} v(xb.botn5)={n281} v(xb.botn6)={n282} v(xb.botn7)={n283}
.nodeset v(xb.botn8)={n284} v(xb.botn9)={n285} v(xb.botnd)={n286} v(xb.botp0)={n287}
.nodeset v(xb.botp1)={n288} v(xb.botp2)={n289} v(xb.botp3)={n290} v(xb.botp4)={n291}
.nodeset v(xb.botp5)={n292} v(xb.botp6)={n293} v(xb.botp7)={n294} v(xb.botp8)={n295}
.nodeset v(xb.botp9)={n296} v(xb.botpd)={n297} v(xb.gh0)={n298} v(xb.gh1)={n299} v(xb.gh2)={n300}
.nodeset v(xb.gh3)={n301} v(xb.gh4)={n302} v(xb.gh5)={n303} v(xb.gh6)={n304} v(xb.gh7)={n305}
.nodeset v(xb.gh8)={n306} v(xb.gh9)={n307} v(xb.gl0)={n308} v(xb.gl1)={n309} v(xb.gl2)={n310}
.nodeset v(xb.gl3)={n311} v(xb.gl4)={n312} v(xb.gl5)={n313} v(xb.gl6)={n314} v(xb.gl7)={n315}
.nodeset v(xb.gl8)={n316} v(xb.gl9)={n317} v(xb.in_en)={n318} v(xb.in_enb)={n319}
.nodeset v(xb.mgh0_m)={n320} v(xb.mgh1_m)={n321} v(xb.mgh2_m)={n322} v(xb.mgh3_m)={n323}
.nodeset v(xb.mgh4_m)={n324} v(xb.mgh5_m)={n325} v(xb.mgh6_m)={n326} v(xb.mgh7_m)={n327}
.nodeset v(xb.mgh8_m)={n328} v(xb.mgh9_m)={n329} v(xb.mgl0_m)={n330} v(xb.mgl1_m)={n331}
.nodeset v(xb.mgl2_m)={n332} v(xb.mgl3_m)={n333} v(xb.mgl4_m)={n334} v(xb.mgl5_m)={n335}
.nodeset v(xb.mgl6_m)={n336} v(xb.mgl7_m)={n337} v(xb.mgl8_m)={n338} v(xb.mgl9_m)={n339}
.nodeset v(xb.mie_m)={n340} v(xb.mre_m)={n341} v(xb.mre_t)={n342} v(xb.ref_en)={n343}
.nodeset v(xb.ref_enb)={n344} v(xb.ren0)={n345} v(xb.sbd1)={n346} v(xb.sbd2)={n347}
.nodeset v(xb.sbd3)={n348} v(xb.smp_bd)={n349} v(xb.smp_tb)={n350} v(xb.top_en)={n351}
.nodeset v(xb0.botn0)={n352} v(xb0.botn1)={n353} v(xb0.botn2)={n354} v(xb0.botn3)={n355}
.nodeset v(xb0.botn4)={n356} v(xb0.botn5)={n357} v(xb0.botn6)={n358} v(xb0.botn7)={n359}
.nodeset v(xb0.botn8)={n360} v(xb0.botn9)={n361} v(xb0.botnd)={n362} v(xb0.botp0)={n363}
.nodeset v(xb0.botp1)={n364} v(xb0.botp2)={n365} v(xb0.botp3)={n366} v(xb0.botp4)={n367}
.nodeset v(xb0.botp5)={n368} v(xb0.botp6)={n369} v(xb0.botp7)={n370} v(xb0.botp8)={n371}
.nodeset v(xb0.botp9)={n372} v(xb0.botpd)={n373} v(xb0.gh0)={n374} v(xb0.gh1)={n375}
.nodeset v(xb0.gh2)={n376} v(xb0.gh3)={n377} v(xb0.gh4)={n378} v(xb0.gh5)={n379} v(xb0.gh6)={n380}
.nodeset v(xb0.gh7)={n381} v(xb0.gh8)={n382} v(xb0.gh9)={n383} v(xb0.gl0)={n384} v(xb0.gl1)={n385}
.nodeset v(xb0.gl2)={n386} v(xb0.gl3)={n387} v(xb0.gl4)={n388} v(xb0.gl5)={n389} v(xb0.gl6)={n390}
.nodeset v(xb0.gl7)={n391} v(xb0.gl8)={n392} v(xb0.gl9)={n393} v(xb0.in_en)={n394}
.nodeset v(xb0.in_enb)={n395} v(xb0.mgh0_m)={n396} v(xb0.mgh1_m)={n397} v(xb0.mgh2_m)={n398}
.nodeset v(xb0.mgh3_m)={n399} v(xb0.mgh4_m)={n400} v(xb0.mgh5_m)={n401} v(xb0.mgh6_m)={n402}
.nodeset v(xb0.mgh7_m)={n403} v(xb0.mgh8_m)={n404} v(xb0.mgh9_m)={n405} v(xb0.mgl0_m)={n406}
.nodeset v(xb0.mgl1_m)={n407} v(xb0.mgl2_m)={n408} v(xb0.mgl3_m)={n409} v(xb0.mgl4_m)={n410}
.nodeset v(xb0.mgl5_m)={n411} v(xb0.mgl6_m)={n412} v(xb0.mgl7_m)={n413} v(xb0.mgl8_m)={n414}
.nodeset v(xb0.mgl9_m)={n415} v(xb0.mie_m)={n416} v(xb0.mre_m)={n417} v(xb0.mre_t)={n418}
.nodeset v(xb0.ref_en)={n419} v(xb0.ref_enb)={n420} v(xb0.ren0)={n421} v(xb0.sbd1)={n422}
.nodeset v(xb0.sbd2)={n423} v(xb0.sbd3)={n424} v(xb0.smp_bd)={n425} v(xb0.smp_tb)={n426}
.nodeset v(xb0.top_en)={n427}

* ---- Force ----
vdda VDDA 0 {vdd_hv}
vddd VDDD 0 {vdd}
vhi HI 0 {vdd}
* the simulation's temperature, for kT
btemp TEMPV 0 v = temper
* A: C_side
varp ARP 0 {vrp}
varn ARN 0 {vrn} ac 1
vatp ATP 0 {vtop}
vatn ATN 0 {vtop}
* B: C_tot, top plates driven differentially
vbrp BRP 0 {vrp}
vbrn BRN 0 {vrn}
vbcm BCM 0 {vtop}
vbtp BTP BCM 0 ac 0.5
vbtn BTN BCM 0 ac 0.5 180
* the preamp's AZ (SMP_T): 0, converting
vbaz BAZ 0 0
* the preamp's bias
ibpre BIB 0 {ipre}
* B0: the same at the sampling instant, top plates at 0 V and AZ = 1 (FR-10)
vb0tp B0TP 0 0 ac 0.5
vb0tn B0TN 0 0 ac 0.5 180
vb0az B0AZ 0 {vdd}
ib0pre B0IB 0 {ipre}
* C: the preamp's noise
vccm CCM 0 {vtop}
vcin CINP CCM 0 ac 1
vcaz CAZ 0 0
icpre CIB 0 {ipre}
* C0: the preamp storing (AZ = 1, inputs at VSS), and the stored-sample expression
* (C0OP - C0ON) - k (x.op - x.on); k set in the control block
vc0in C0INP 0 0 ac 1
vc0az C0AZ 0 {vdd}
ic0pre C0IB 0 {ipre}
ec0st C0ST C0SM C0OP C0ON 1
ec0sk C0SM 0 xc0.on xc0.op 1
* D: the latch's input stage, linearised, inputs at VB
vdcm DCM 0 {vbl}
vdin DINP DCM 0 ac 1
vdx1 DX1 DXS 0
vdx2 DX2 DXS 0
vdxs DXS 0 {vx}
bdout DOUT 0 v = i(vdx1) - i(vdx2)
* E: the real latch, 10 uV at VB, clocked once
veclk ECLK 0 pulse(0 {vdd} 20n 50p 50p 500n 1u)
vein EINP DCM 5u
veinn EINN DCM -5u
* F: the chain's supplies, ramped for its start-up transient; ramped = 0 holds them for E's transient
vfva FVDDA 0 dc {vdd_hv} pwl(0 {vdd_hv*(1-ramped)} 1n {vdd_hv*(1-ramped)} 1u {vdd_hv})
vfvd FVDDD 0 dc {vdd} pwl(0 {vdd*(1-ramped)} 1n {vdd*(1-ramped)} 1u {vdd})
vfpd FPD 0 dc 0 pwl(0 {vdd*ramped} 1.2u {vdd*ramped} 1.201u 0)
* F: +4 A through the fixture's shunt, into the DAC's inputs through 1 Ohm
ifsh FSHN FSHP {ish}
rfsh FSHP FSHN r=0.01 tc1=0.00335
vfcm FSHN 0 {vcm}
rfinp FSHP FINP 1
rfinn FSHN FINN 1
* F: the +4 A code 893 (1101111101), BN = NOT BP, SMP_T = SMP_B = 0
vfb1 FB1 0 {vdd}
vfb0 FB0 0 0
* F: the top plates hold their conversion level
vftcm FTCM 0 {vtop}
rftp FTCM FTP 1g
rftn FTCM FTN 1g
* F: the AC probe between the P buffer and VREFP; 0 V, so it shorts its pins in every other analysis
vfinj FRP FBO 0 ac 1

* ---- DUT ----
* F: the core one level down, so that the npn13G2's own nodes (.t) keep their names in the nodesets
.subckt ptat_core_in_bench VP VN VSS
xc VP VN VSS ptat_core
.ends
xa 0 0 ARP ARN ATP ATN 0 0 0 0 0 0 0 0 0 0 0 0 HI HI HI HI HI HI HI HI HI HI VDDD 0 cdac
xb 0 0 BRP BRN BTP BTN 0 0 0 0 0 0 0 0 0 0 0 0 HI HI HI HI HI HI HI HI HI HI VDDD 0 cdac
xbp VDDA 0 BTP BTN BOP BON BIB BAZ 0 preamp
xb0 0 0 BRP BRN B0TP B0TN 0 0 0 0 0 0 0 0 0 0 0 0 HI HI HI HI HI HI HI HI HI HI VDDD 0 cdac
xbp0 VDDA 0 B0TP B0TN B0OP B0ON B0IB B0AZ 0 preamp
xc VDDA 0 CINP CCM COP CON CIB CAZ 0 preamp
* the preamp's load: a latch cell in reset (CLK = VSS)
xcl VDDD 0 COP CON 0 CLP CLN latch
xc0 VDDA 0 C0INP 0 C0OP C0ON C0IB C0AZ 0 preamp
xc0l VDDD 0 C0OP C0ON 0 C0LP C0LN latch
* D: copy of the latch's input stage (tail 4u/1u, pair 32u/0.5u, as in cells/latch)
xdt DTAIL 0 VDDD VDDD sg13_lv_pmos w=4u l=1u ng=1 m=1
xd1 DX1 DINP DTAIL VDDD sg13_lv_pmos w=32u l=0.5u ng=1 m=1
xd2 DX2 DCM DTAIL VDDD sg13_lv_pmos w=32u l=0.5u ng=1 m=1
xe VDDD 0 EINP EINN ECLK EOP EON latch
* F: the reference chain as at the top level, at the +4 A code, into a preamp and a latch in reset
xfls FVDDA FVDDD 0 FPD FPDH FPDBH FPG ls_up
xfbias FVDDA 0 FPDH FPDBH FVP FVN FIBP FIBN FIBPRE FPG ptat_bias
xfcore FVP FVN 0 ptat_core_in_bench
* the caps on VP and VN and C_dec: copies of the top level's xcvp, xcvn, xcdp and xcdn
xfcvp FVP 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xfcvn FVN 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xfbp FVDDA 0 FVP FBO FBO FIBP FPDBH ref_buf
xfbn FVDDA 0 FVN FRN FRN FIBN FPDBH ref_buf
xfcdp FRP 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xfcdn FRN 0 cap_cmim w=51.6e-6 l=51.6e-6 m=1
xfdac FINP FINN FRP FRN FTP FTN 0 0 FB1 FB1 FB0 FB1 FB1 FB1 FB1 FB1 FB0 FB1
+ FB0 FB0 FB1 FB0 FB0 FB0 FB0 FB0 FB1 FB0 FVDDD 0 cdac
vfipre FIBPRE FIBPREA 0
xfpre FVDDA 0 FTP FTN FOP FON FIBPREA 0 FPDH preamp
xflat FVDDD 0 FOP FON 0 FLP FLN latch

* ---- Measures
* Logic: none (ideal levels on the cdac's control pins). Small circuits in one deck:
* - A: the cdac alone in the conversion state (SMP_T = SMP_B = 0, BP = 0, BN = 1): an AC source on
*   VREFN moves every P-side bottom plate; the current into TOPP held at 0.5 V gives C_side.
* - B: the cdac and the preamp in the conversion state, the top plates driven differentially at
*   0.5 V (preamp AZ = 0): the current per side gives C_tot = C_side + Cp (Cp: switches, wiring, the
*   preamp's input with its Miller part and neutralisation); alpha = C_side / C_tot. Again with the top
*   plates at 0 V and AZ = 1 (the sampling instant, FR-10): kT/C is bounded at both levels and the
*   larger is the judged one; alpha (for the comparator terms) is the conversion-state one.
* - C: the preamp, input common mode 0.5 V, IBIAS the IB_PRE that ptat_bias gives in F, loaded by a
*   latch cell in reset: .noise of OUTP - OUTN (the storage nodes, AZ = 0), the output noise integrated
*   from 1 kHz to 10 GHz (its own RC sets the band) over the low-frequency gain; below 1 kHz (80
*   conversions) flicker noise acts as a slow offset and is left out. The offset storage adds a term
*   (C0, a copy of C storing): the sample the storage caps keep when SMP_T falls, .noise with AZ = 1
*   and the inputs at VSS of (OUTP - OUTN) - k (OP - ON) (charge
*   conservation on the storage nodes; k the AZ = 0 ratio), over the same gain: the preamp's noise
*   band-limited by the storage loop (about 250 ns) and the kT/C of the 6 pF storage caps. It is counted as
*   independent of the decision-time noise (their flicker parts are correlated and cancel in fact).
* - D: the latch's evaluation-phase input stage, linearised (DR-11): the StrongARM has no operating
*   point in reset (zero gain) or in evaluation (latched or metastable), so the bench copies its input
*   stage, the PMOS tail on (gate at VSS) and the PMOS pair (the sizes of cells/latch: tail 16/0.13,
*   pair 32/0.5), with the cross-coupled pair opened: each drain held at 0.2 V, the middle of the
*   integration ramp, by a 0 V source whose currents' difference is the output; its inputs at the
*   storage level VB, read on F's preamp. Its input-referred density is integrated over the noise
*   bandwidth 1/(2 T_int) of an integration of T_int, the time the real latch cell (E, a transient)
*   takes from CLK until its first regenerating node (O2, the winner) reaches 0.3 V (the NMOS cross
*   pair starts to conduct) with 10 uV at its input: the shorter reading, so the larger noise.
* Combined at the DAC input (DR-3): noise = sqrt( 2 k T C_tot / C_side^2 + (v_pre^2 + v_st^2 +
* (v_lat/A)^2) / alpha^2 ), A the preamp's gain to its storage nodes. Printed with every part. Judged
* at 85 C at every corner.
* - F: the reference chain as at the top level (ls_up, ptat_bias, ptat_core with 0.2 pF on VP and VN,
*   both ref_buf with C_dec) loading a cdac at the +4 A code 893 (SMP_T = SMP_B = 0, the inputs on the
*   fixture's shunt at +4 A, the top plates held at vtop through 1 GOhm), whose top plates drive a
*   preamp (AZ = 0, IBIAS from ptat_bias) loaded by a latch in reset. .noise of VREFP - VREFN from 1 kHz
*   to 10 GHz, each frequency weighted by the path from VREF to the preamp's storage nodes over its
*   1 kHz value (an AC run through vfinj): ref_uv, the reference's noise as a decision sees it. Each
*   decision takes it scaled by k = |code - 512|/512, the code 512 + 512 VIN/VREF of this run at +4 A:
*   noise_p4_uv = sqrt(noise_uv^2 + (k ref_uv)^2), the converter's noise at full current (WR-2).
*   ref_unfiltered_uv is the same without the preamp's pole. F's operating point also gives C and D
*   their bias (ib_pre_ua, vb_v).

* ---- Control ----
.control
* each analysis makes its own plot: what later lines need is kept in control variables (set)
* start every part from zero and keep the settled nodes as the nodesets of every operating point
set nodes = ( fb0 fb1 fbo fibn fibp fibpre fibprea finn finp fln flp fon fop fpdbh fpdh fpg )
set nodes = ( $nodes frn frp fshn fshp ftcm ftn ftp fvn fvp xfbias.ba xfbias.bd xfbias.cb xfbias.cp )
set nodes = ( $nodes xfbias.cr xfbias.eb xfbias.em xfbias.nc xfbias.pc xfbias.sa xfbias.sb )
set nodes = ( $nodes xfbias.sobn xfbias.sobp xfbias.son xfbias.sop xfbias.sr xfbias.u xfbias.x )
set nodes = ( $nodes xfbias.xqa.t xfbias.xqb1.t xfbias.xqb2.t xfbias.xqb3.t xfbias.xqb4.t )
set nodes = ( $nodes xfbias.xqb5.t xfbias.xqb6.t xfbias.xqb7.t xfbias.xqb8.t xfbias.xqd.t )
set nodes = ( $nodes xfbias.xqp1.t xfbias.xqp2.t xfbias.xqp3.t xfbias.xqp4.t xfbias.xqp5.t )
set nodes = ( $nodes xfbias.xqp6.t xfbias.xqp7.t xfbias.xqp8.t xfbias.xqr.t xfbn.f1 xfbn.f2 xfbn.na )
set nodes = ( $nodes xfbn.o1 xfbn.p1 xfbn.p2 xfbn.pd xfbn.tail xfbn.vbn xfbn.vbp xfbn.vcn xfbn.vcp )
set nodes = ( $nodes xfbn.vr xfbp.f1 xfbp.f2 xfbp.na xfbp.o1 xfbp.p1 xfbp.p2 xfbp.pd xfbp.tail )
set nodes = ( $nodes xfbp.vbn xfbp.vbp xfbp.vcn xfbp.vcp xfbp.vr xfcore.xc.en xfcore.xc.ep )
set nodes = ( $nodes xfcore.xc.x2.t xfcore.xc.x3.t xfcore.xc.x4.t xfcore.xc.x5.t xfcore.xc.x6.t )
set nodes = ( $nodes xfcore.xc.x7.t xfcore.xc.x8.t xfcore.xc.x9.t xfcore.xc.xq1.t xfdac.botn0 )
set nodes = ( $nodes xfdac.botn1 xfdac.botn2 xfdac.botn3 xfdac.botn4 xfdac.botn5 xfdac.botn6 )
set nodes = ( $nodes xfdac.botn7 xfdac.botn8 xfdac.botn9 xfdac.botnd xfdac.botp0 xfdac.botp1 )
set nodes = ( $nodes xfdac.botp2 xfdac.botp3 xfdac.botp4 xfdac.botp5 xfdac.botp6 xfdac.botp7 )
set nodes = ( $nodes xfdac.botp8 xfdac.botp9 xfdac.botpd xfdac.gh0 xfdac.gh1 xfdac.gh2 xfdac.gh3 )
set nodes = ( $nodes xfdac.gh4 xfdac.gh5 xfdac.gh6 xfdac.gh7 xfdac.gh8 xfdac.gh9 xfdac.gl0 xfdac.gl1 )
set nodes = ( $nodes xfdac.gl2 xfdac.gl3 xfdac.gl4 xfdac.gl5 xfdac.gl6 xfdac.gl7 xfdac.gl8 xfdac.gl9 )
set nodes = ( $nodes xfdac.in_en xfdac.in_enb xfdac.mgh0_m xfdac.mgh1_m xfdac.mgh2_m xfdac.mgh3_m )
set nodes = ( $nodes xfdac.mgh4_m xfdac.mgh5_m xfdac.mgh6_m xfdac.mgh7_m xfdac.mgh8_m xfdac.mgh9_m )
set nodes = ( $nodes xfdac.mgl0_m xfdac.mgl1_m xfdac.mgl2_m xfdac.mgl3_m xfdac.mgl4_m xfdac.mgl5_m )
set nodes = ( $nodes xfdac.mgl6_m xfdac.mgl7_m xfdac.mgl8_m xfdac.mgl9_m xfdac.mie_m xfdac.mre_m )
set nodes = ( $nodes xfdac.mre_t xfdac.ref_en xfdac.ref_enb xfdac.ren0 xfdac.sbd1 xfdac.sbd2 )
set nodes = ( $nodes xfdac.sbd3 xfdac.smp_bd xfdac.smp_tb xfdac.top_en xflat.clkb xflat.nn xflat.np )
set nodes = ( $nodes xflat.o1 xflat.o2 xflat.r1 xflat.r2 xflat.rb xflat.s2 xflat.sb xflat.tail )
set nodes = ( $nodes xflat.x1 xflat.x2 xfls.inb xfls.xb xfls.xo xfpre.azh xfpre.azx xfpre.on xfpre.op )
set nodes = ( $nodes xfpre.sn xfpre.sp xfpre.tail xfpre.vb xa.botn0 xa.botn1 xa.botn2 xa.botn3 )
set nodes = ( $nodes xa.botn4 xa.botn5 xa.botn6 xa.botn7 xa.botn8 xa.botn9 xa.botnd xa.botp0 xa.botp1 )
set nodes = ( $nodes xa.botp2 xa.botp3 xa.botp4 xa.botp5 xa.botp6 xa.botp7 xa.botp8 xa.botp9 xa.botpd )
set nodes = ( $nodes xa.gh0 xa.gh1 xa.gh2 xa.gh3 xa.gh4 xa.gh5 xa.gh6 xa.gh7 xa.gh8 xa.gh9 xa.gl0 )
set nodes = ( $nodes xa.gl1 xa.gl2 xa.gl3 xa.gl4 xa.gl5 xa.gl6 xa.gl7 xa.gl8 xa.gl9 xa.in_en )
set nodes = ( $nodes xa.in_enb xa.mgh0_m xa.mgh1_m xa.mgh2_m xa.mgh3_m xa.mgh4_m xa.mgh5_m xa.mgh6_m )
set nodes = ( $nodes xa.mgh7_m xa.mgh8_m xa.mgh9_m xa.mgl0_m xa.mgl1_m xa.mgl2_m xa.mgl3_m xa.mgl4_m )
set nodes = ( $nodes xa.mgl5_m xa.mgl6_m xa.mgl7_m xa.mgl8_m xa.mgl9_m xa.mie_m xa.mre_m xa.mre_t )
set nodes = ( $nodes xa.ref_en xa.ref_enb xa.ren0 xa.sbd1 xa.sbd2 xa.sbd3 xa.smp_bd xa.smp_tb )
set nodes = ( $nodes xa.top_en xb.botn0 xb.botn1 xb.botn2 xb.botn3 xb.botn4 xb.botn5 xb.botn6 )
set nodes = ( $nodes xb.botn7 xb.botn8 xb.botn9 xb.botnd xb.botp0 xb.botp1 xb.botp2 xb.botp3 xb.botp4 )
set nodes = ( $nodes xb.botp5 xb.botp6 xb.botp7 xb.botp8 xb.botp9 xb.botpd xb.gh0 xb.gh1 xb.gh2 )
set nodes = ( $nodes xb.gh3 xb.gh4 xb.gh5 xb.gh6 xb.gh7 xb.gh8 xb.gh9 xb.gl0 xb.gl1 xb.gl2 xb.gl3 )
set nodes = ( $nodes xb.gl4 xb.gl5 xb.gl6 xb.gl7 xb.gl8 xb.gl9 xb.in_en xb.in_enb xb.mgh0_m xb.mgh1_m )
set nodes = ( $nodes xb.mgh2_m xb.mgh3_m xb.mgh4_m xb.mgh5_m xb.mgh6_m xb.mgh7_m xb.mgh8_m xb.mgh9_m )
set nodes = ( $nodes xb.mgl0_m xb.mgl1_m xb.mgl2_m xb.mgl3_m xb.mgl4_m xb.mgl5_m xb.mgl6_m xb.mgl7_m )
set nodes = ( $nodes xb.mgl8_m xb.mgl9_m xb.mie_m xb.mre_m xb.mre_t xb.ref_en xb.ref_enb xb.ren0 )
set nodes = ( $nodes xb.sbd1 xb.sbd2 xb.sbd3 xb.smp_bd xb.smp_tb xb.top_en xb0.botn0 xb0.botn1 )
set nodes = ( $nodes xb0.botn2 xb0.botn3 xb0.botn4 xb0.botn5 xb0.botn6 xb0.botn7 xb0.botn8 xb0.botn9 )
set nodes = ( $nodes xb0.botnd xb0.botp0 xb0.botp1 xb0.botp2 xb0.botp3 xb0.botp4 xb0.botp5 xb0.botp6 )
set nodes = ( $nodes xb0.botp7 xb0.botp8 xb0.botp9 xb0.botpd xb0.gh0 xb0.gh1 xb0.gh2 xb0.gh3 xb0.gh4 )
set nodes = ( $nodes xb0.gh5 xb0.gh6 xb0.gh7 xb0.gh8 xb0.gh9 xb0.gl0 xb0.gl1 xb0.gl2 xb0.gl3 xb0.gl4 )
set nodes = ( $nodes xb0.gl5 xb0.gl6 xb0.gl7 xb0.gl8 xb0.gl9 xb0.in_en xb0.in_enb xb0.mgh0_m )
set nodes = ( $nodes xb0.mgh1_m xb0.mgh2_m xb0.mgh3_m xb0.mgh4_m xb0.mgh5_m xb0.mgh6_m xb0.mgh7_m )
set nodes = ( $nodes xb0.mgh8_m xb0.mgh9_m xb0.mgl0_m xb0.mgl1_m xb0.mgl2_m xb0.mgl3_m xb0.mgl4_m )
set nodes = ( $nodes xb0.mgl5_m xb0.mgl6_m xb0.mgl7_m xb0.mgl8_m xb0.mgl9_m xb0.mie_m xb0.mre_m )
set nodes = ( $nodes xb0.mre_t xb0.ref_en xb0.ref_enb xb0.ren0 xb0.sbd1 xb0.sbd2 xb0.sbd3 xb0.smp_bd )
set nodes = ( $nodes xb0.smp_tb xb0.top_en )
tran 10n 8u uic
let k = 0
foreach node $nodes
  let k = k + 1
  let x = v($node)[length(v($node))-1]
  alterparam n$&k = $&x
end
* bias the preamps and the latch's inputs as the macro does: F's IB_PRE and VB
let x = abs(i(vfipre)[length(i(vfipre))-1])
alterparam ipre = $&x
let x = v(xfpre.vb)[length(v(xfpre.vb))-1]
alterparam vbl = $&x
alterparam ramped = 0
reset
* No analysis below alters the circuit: every operating point is the same one, reached from the
* nodesets without gmin stepping, which the chain does not survive.
op
let vref_f = v(frp) - v(frn)
let vin_f = v(finp) - v(finn)
let ipre_f = abs(i(vfipre))
let vb_f = v(xfpre.vb)
set vref_f = "$&vref_f"
set vin_f = "$&vin_f"
set ipre_f = "$&ipre_f"
set vb_f = "$&vb_f"
let tk = 273.15 + v(tempv)
set tk = "$&tk"
let vcm_out = 0.5*(v(cop) + v(con))
set vcm_out = "$&vcm_out"
* C_side (A), C_tot (B) and C_tot at the sampling instant (B0, FR-10)
ac lin 1 1meg 1meg
let c_side = abs(imag(i(vatp)))/(2*pi*1e6)
let c_tot = abs(imag(i(vbtp)))/(2*pi*1e6*0.5)
let c_tot0 = abs(imag(i(vb0tp)))/(2*pi*1e6*0.5)
set c_side = "$&c_side"
set c_tot = "$&c_tot"
set c_tot0 = "$&c_tot0"
* the preamp's gain to its storage nodes and k (AZ = 0)
ac lin 1 1k 1k
let a_pre = abs(v(cop,con))
let k_st = a_pre/abs(v(xc.op,xc.on))
set a_pre = "$&a_pre"
set k_st = "$&k_st"
noise v(cop,con) vcin dec 10 1k 10g
let on_pre = onoise_total
set on_pre = "$&on_pre"
* C0: the stored sample (AZ = 1, inputs at VSS); k changes only the expression's source
alter @ec0sk[gain] = $k_st
noise v(c0st) vc0in dec 10 1k 10g
let on_st = onoise_total
set on_st = "$&on_st"
noise v(dout) vdin lin 1 10meg 10meg
let s_lat = inoise_spectrum
set s_lat = "$&s_lat"
tran 50p 400n
meas tran tclk when v(eclk)=0.6 rise=1
meas tran tx when v(xe.o2)=0.3 rise=1
let t_int = tx - tclk
set t_int = "$&t_int"
let a_pre = $a_pre
let kb = 1.380649e-23
let alpha = $c_side/$c_tot
let v_ktc5 = sqrt(2*kb*$tk*$c_tot)/$c_side
let v_ktc0 = sqrt(2*kb*$tk*$c_tot0)/$c_side
let v_ktc = max(v_ktc5, v_ktc0)
let v_pre = $on_pre/a_pre
let v_st = $on_st/a_pre
let v_lat = sqrt($s_lat^2/(2*$t_int))
let v_cmp = sqrt(v_pre^2 + v_st^2 + (v_lat/a_pre)^2)
let total = sqrt(v_ktc^2 + (v_cmp/alpha)^2)
let x = total*1e6
echo "noise_uv = $&x"
let x = v_ktc*1e6
echo "ktc_uv = $&x"
let x = v_ktc5*1e6
echo "ktc_conv_uv = $&x"
let x = v_ktc0*1e6
echo "ktc_sample_uv = $&x"
let x = v_pre*1e6
echo "preamp_uv = $&x"
let x = v_st*1e6
echo "stored_uv = $&x"
let x = v_lat*1e6
echo "latch_uv = $&x"
let x = v_lat/a_pre*1e6
echo "latch_over_gain_uv = $&x"
let x = v_cmp*1e6
echo "comparator_uv = $&x"
let x = v_cmp/alpha*1e6
echo "comparator_at_dac_uv = $&x"
let x = $c_tot0*1e12 - $c_side*1e12
echo "cp_sample_pf = $&x"
echo "k_store = $k_st"
let x = $c_side*1e12
echo "c_side_pf = $&x"
let x = ($c_tot - $c_side)*1e12
echo "cp_pf = $&x"
echo "alpha = $&alpha"
echo "preamp_gain = $&a_pre"
let x = $t_int*1e9
echo "t_int_ns = $&x"
let x = $tk - 273.15
echo "temp_c = $&x"
echo "preamp_out_cm_v = $vcm_out"
set total = "$&total"
* F: VREF's path to the preamp's storage nodes, relative to its 1 kHz gain
ac dec 20 1k 10g
let hf = mag(v(fop,fon)/v(frp,frn))
let hf = hf/hf[0]
set acp = $curplot
* F: VREF's noise, then the same through the preamp's input pole
noise v(frp,frn) vfinj dec 20 1k 10g
let ref_raw = onoise_total
set ref_raw = "$&ref_raw"
setplot previous
let g = {$acp}.hf
let sf = onoise_spectrum*g
let pf = integ(sf^2)
let ref = sqrt(pf[length(pf)-1])
let code = 512 + 512*$vin_f/$vref_f
let kfs = abs(code - 512)/512
let total_p4 = sqrt($total^2 + (kfs*ref)^2)
let x = total_p4*1e6
echo "noise_p4_uv = $&x"
let x = ref*1e6
echo "ref_uv = $&x"
let x = kfs*ref*1e6
echo "ref_p4_uv = $&x"
let x = $ref_raw*1e6
echo "ref_unfiltered_uv = $&x"
echo "code_p4 = $&code"
let x = $vref_f*1e3
echo "vref_mv = $&x"
let x = $vin_f*1e3
echo "vin_p4_mv = $&x"
let x = $ipre_f*1e6
echo "ib_pre_ua = $&x"
echo "vb_v = $vb_f"
.endc
.end
