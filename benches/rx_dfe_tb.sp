rx_dfe and rx_des4to16, in-band runs, every word checked

Vdfe vdd_dfe 0 {vdd}
Vdes vdd_des 0 {vdd}
Vlevel level 0 {vdd}

* bench phases, 4 GHz, rising 50 % points at 200 ps + k*62.5 ps
Vck0 ck0_source 0 PULSE({vdd} 0 70p 10p 10p 115p 250p)
Rck0 ck0_source ck0 {40*res_scale}
Vck90 ck90_source 0 PULSE(0 {vdd} 7.5p 10p 10p 115p 250p)
Rck90 ck90_source ck90 {40*res_scale}
Vck180 ck180_source 0 PULSE(0 {vdd} 70p 10p 10p 115p 250p)
Rck180 ck180_source ck180 {40*res_scale}
Vck270 ck270_source 0 PULSE({vdd} 0 7.5p 10p 10p 115p 250p)
Rck270 ck270_source ck270 {40*res_scale}

* slicer pair decisions, as from the sr latches
Vsp0 sp0_source 0 PWL(
+ 0p 0 257.5p 0 272.5p {vdd} 1257.5p {vdd} 1272.5p 0 2507.5p 0 2522.5p {vdd} 2757.5p {vdd}
+ 2772.5p 0 7007.5p 0 7022.5p {vdd} 7257.5p {vdd} 7272.5p 0 8757.5p 0 8772.5p {vdd} 9007.5p {vdd}
+ 9022.5p 0 9507.5p 0 9522.5p {vdd} 9757.5p {vdd} 9772.5p 0 10257.5p 0 10272.5p {vdd} 10757.5p {vdd}
+ 10772.5p 0 11757.5p 0 11772.5p {vdd} 12007.5p {vdd} 12022.5p 0 13007.5p 0 13022.5p {vdd} 13257.5p {vdd}
+ 13272.5p 0 15007.5p 0 15022.5p {vdd} 15507.5p {vdd} 15522.5p 0 16257.5p 0 16272.5p {vdd} 16507.5p {vdd}
+ 16522.5p 0 16757.5p 0 16772.5p {vdd} 17257.5p {vdd} 17272.5p 0 17757.5p 0 17772.5p {vdd} 18007.5p {vdd}
+ 18022.5p 0 19007.5p 0 19022.5p {vdd} 19257.5p {vdd} 19272.5p 0 19507.5p 0 19522.5p {vdd} 19757.5p {vdd}
+ 19772.5p 0 20007.5p 0 20022.5p {vdd} 20257.5p {vdd} 20272.5p 0 20757.5p 0 20772.5p {vdd} 21007.5p {vdd}
+ 21022.5p 0 21507.5p 0 21522.5p {vdd} 21757.5p {vdd} 21772.5p 0 22257.5p 0 22272.5p {vdd} 22507.5p {vdd}
+ 22522.5p 0 23257.5p 0 23272.5p {vdd} 23507.5p {vdd} 23522.5p 0 24757.5p 0 24772.5p {vdd} 25007.5p {vdd}
+ 25022.5p 0 26507.5p 0 26522.5p {vdd} 26757.5p {vdd} 26772.5p 0 27007.5p 0 27022.5p {vdd} 27257.5p {vdd}
+ 27272.5p 0 27507.5p 0 27522.5p {vdd} 27757.5p {vdd} 27772.5p 0 28007.5p 0 28022.5p {vdd} 28257.5p {vdd}
+ 28272.5p 0 32007.5p 0 32022.5p {vdd})
Esp0b sp0b_source 0 level sp0_source 1
Rsp0 sp0_source sp0 {300*res_scale}
Rsp0b sp0b_source sp0b {300*res_scale}
Vsn0 sn0_source 0 PWL(
+ 0p 0 257.5p 0 272.5p {vdd} 2757.5p {vdd} 2772.5p 0 3007.5p 0 3022.5p {vdd} 3507.5p {vdd}
+ 3522.5p 0 4007.5p 0 4022.5p {vdd} 5507.5p {vdd} 5522.5p 0 5757.5p 0 5772.5p {vdd} 6257.5p {vdd}
+ 6272.5p 0 6507.5p 0 6522.5p {vdd} 7257.5p {vdd} 7272.5p 0 8007.5p 0 8022.5p {vdd} 9007.5p {vdd}
+ 9022.5p 0 9257.5p 0 9272.5p {vdd} 11007.5p {vdd} 11022.5p 0 11257.5p 0 11272.5p {vdd} 14257.5p {vdd}
+ 14272.5p 0 14507.5p 0 14522.5p {vdd} 15507.5p {vdd} 15522.5p 0 16007.5p 0 16022.5p {vdd} 18007.5p {vdd}
+ 18022.5p 0 18257.5p 0 18272.5p {vdd} 18757.5p {vdd} 18772.5p 0 19007.5p 0 19022.5p {vdd} 20257.5p {vdd}
+ 20272.5p 0 20507.5p 0 20522.5p {vdd} 21007.5p {vdd} 21022.5p 0 21257.5p 0 21272.5p {vdd} 22757.5p {vdd}
+ 22772.5p 0 23007.5p 0 23022.5p {vdd} 24257.5p {vdd} 24272.5p 0 24757.5p 0 24772.5p {vdd} 25757.5p {vdd}
+ 25772.5p 0 26007.5p 0 26022.5p {vdd} 26257.5p {vdd} 26272.5p 0 26507.5p 0 26522.5p {vdd} 27257.5p {vdd}
+ 27272.5p 0 27507.5p 0 27522.5p {vdd} 29257.5p {vdd} 29272.5p 0 29757.5p 0 29772.5p {vdd} 30257.5p {vdd}
+ 30272.5p 0 30507.5p 0 30522.5p {vdd} 31007.5p {vdd} 31022.5p 0 31257.5p 0 31272.5p {vdd})
Esn0b sn0b_source 0 level sn0_source 1
Rsn0 sn0_source sn0 {300*res_scale}
Rsn0b sn0b_source sn0b {300*res_scale}
Vsp1 sp1_source 0 PWL(
+ 0p 0 570p 0 585p {vdd} 1070p {vdd} 1085p 0 2570p 0 2585p {vdd} 2820p {vdd}
+ 2835p 0 3820p 0 3835p {vdd} 4320p {vdd} 4335p 0 7820p 0 7835p {vdd} 8070p {vdd}
+ 8085p 0 8570p 0 8585p {vdd} 8820p {vdd} 8835p 0 10820p 0 10835p {vdd} 11570p {vdd}
+ 11585p 0 12820p 0 12835p {vdd} 13320p {vdd} 13335p 0 14570p 0 14585p {vdd} 14820p {vdd}
+ 14835p 0 15320p 0 15335p {vdd} 15820p {vdd} 15835p 0 16820p 0 16835p {vdd} 17070p {vdd}
+ 17085p 0 18320p 0 18335p {vdd} 19070p {vdd} 19085p 0 19820p 0 19835p {vdd} 20070p {vdd}
+ 20085p 0 20820p 0 20835p {vdd} 21820p {vdd} 21835p 0 23570p 0 23585p {vdd} 23820p {vdd}
+ 23835p 0 24320p 0 24335p {vdd} 24570p {vdd} 24585p 0 24820p 0 24835p {vdd} 25070p {vdd}
+ 25085p 0 25570p 0 25585p {vdd} 25820p {vdd} 25835p 0 26320p 0 26335p {vdd} 26570p {vdd}
+ 26585p 0 28070p 0 28085p {vdd} 28320p {vdd} 28335p 0 29820p 0 29835p {vdd} 30070p {vdd}
+ 30085p 0)
Esp1b sp1b_source 0 level sp1_source 1
Rsp1 sp1_source sp1 {300*res_scale}
Rsp1b sp1b_source sp1b {300*res_scale}
Vsn1 sn1_source 0 PWL(
+ 0p 0 570p 0 585p {vdd} 1070p {vdd} 1085p 0 1570p 0 1585p {vdd} 2320p {vdd}
+ 2335p 0 2570p 0 2585p {vdd} 2820p {vdd} 2835p 0 3070p 0 3085p {vdd} 3320p {vdd}
+ 3335p 0 3820p 0 3835p {vdd} 5070p {vdd} 5085p 0 5320p 0 5335p {vdd} 5570p {vdd}
+ 5585p 0 5820p 0 5835p {vdd} 6070p {vdd} 6085p 0 6320p 0 6335p {vdd} 7070p {vdd}
+ 7085p 0 7820p 0 7835p {vdd} 8070p {vdd} 8085p 0 8570p 0 8585p {vdd} 8820p {vdd}
+ 8835p 0 9070p 0 9085p {vdd} 9820p {vdd} 9835p 0 10070p 0 10085p {vdd} 10320p {vdd}
+ 10335p 0 10820p 0 10835p {vdd} 11570p {vdd} 11585p 0 11820p 0 11835p {vdd} 12570p {vdd}
+ 12585p 0 12820p 0 12835p {vdd} 13820p {vdd} 13835p 0 14070p 0 14085p {vdd} 16070p {vdd}
+ 16085p 0 16320p 0 16335p {vdd} 17570p {vdd} 17585p 0 18070p 0 18085p {vdd} 19070p {vdd}
+ 19085p 0 19820p 0 19835p {vdd} 20070p {vdd} 20085p 0 20320p 0 20335p {vdd} 20570p {vdd}
+ 20585p 0 20820p 0 20835p {vdd} 22070p {vdd} 22085p 0 22820p 0 22835p {vdd} 23070p {vdd}
+ 23085p 0 23320p 0 23335p {vdd} 25320p {vdd} 25335p 0 25570p 0 25585p {vdd} 26570p {vdd}
+ 26585p 0 27070p 0 27085p {vdd} 27570p {vdd} 27585p 0 27820p 0 27835p {vdd} 29070p {vdd}
+ 29085p 0 29320p 0 29335p {vdd} 29570p {vdd} 29585p 0 29820p 0 29835p {vdd} 30820p {vdd}
+ 30835p 0 31570p 0 31585p {vdd})
Esn1b sn1b_source 0 level sn1_source 1
Rsn1 sn1_source sn1 {300*res_scale}
Rsn1b sn1b_source sn1b {300*res_scale}
Vsp2 sp2_source 0 PWL(
+ 0p 0 1382.5p 0 1397.5p {vdd} 1632.5p {vdd} 1647.5p 0 1882.5p 0 1897.5p {vdd} 2132.5p {vdd}
+ 2147.5p 0 2382.5p 0 2397.5p {vdd} 2882.5p {vdd} 2897.5p 0 8382.5p 0 8397.5p {vdd} 8632.5p {vdd}
+ 8647.5p 0 8882.5p 0 8897.5p {vdd} 9132.5p {vdd} 9147.5p 0 9882.5p 0 9897.5p {vdd} 10132.5p {vdd}
+ 10147.5p 0 11882.5p 0 11897.5p {vdd} 12132.5p {vdd} 12147.5p 0 12882.5p 0 12897.5p {vdd} 13382.5p {vdd}
+ 13397.5p 0 14382.5p 0 14397.5p {vdd} 14632.5p {vdd} 14647.5p 0 15882.5p 0 15897.5p {vdd} 16132.5p {vdd}
+ 16147.5p 0 16632.5p 0 16647.5p {vdd} 16882.5p {vdd} 16897.5p 0 17632.5p 0 17647.5p {vdd} 17882.5p {vdd}
+ 17897.5p 0 18382.5p 0 18397.5p {vdd} 18632.5p {vdd} 18647.5p 0 18882.5p 0 18897.5p {vdd} 19382.5p {vdd}
+ 19397.5p 0 20132.5p 0 20147.5p {vdd} 20382.5p {vdd} 20397.5p 0 24382.5p 0 24397.5p {vdd} 24882.5p {vdd}
+ 24897.5p 0 25132.5p 0 25147.5p {vdd} 25632.5p {vdd} 25647.5p 0 26382.5p 0 26397.5p {vdd} 26632.5p {vdd}
+ 26647.5p 0 29132.5p 0 29147.5p {vdd} 29382.5p {vdd} 29397.5p 0 30132.5p 0 30147.5p {vdd} 30382.5p {vdd}
+ 30397.5p 0)
Esp2b sp2b_source 0 level sp2_source 1
Rsp2 sp2_source sp2 {300*res_scale}
Rsp2b sp2b_source sp2b {300*res_scale}
Vsn2 sn2_source 0 PWL(
+ 0p 0 882.5p 0 897.5p {vdd} 2882.5p {vdd} 2897.5p 0 3132.5p 0 3147.5p {vdd} 3382.5p {vdd}
+ 3397.5p 0 3632.5p 0 3647.5p {vdd} 3882.5p {vdd} 3897.5p 0 4632.5p 0 4647.5p {vdd} 5882.5p {vdd}
+ 5897.5p 0 6132.5p 0 6147.5p {vdd} 10882.5p {vdd} 10897.5p 0 11882.5p 0 11897.5p {vdd} 13632.5p {vdd}
+ 13647.5p 0 13882.5p 0 13897.5p {vdd} 14132.5p {vdd} 14147.5p 0 14382.5p 0 14397.5p {vdd} 14882.5p {vdd}
+ 14897.5p 0 15132.5p 0 15147.5p {vdd} 16382.5p {vdd} 16397.5p 0 16632.5p 0 16647.5p {vdd} 16882.5p {vdd}
+ 16897.5p 0 17132.5p 0 17147.5p {vdd} 18132.5p {vdd} 18147.5p 0 18382.5p 0 18397.5p {vdd} 18632.5p {vdd}
+ 18647.5p 0 18882.5p 0 18897.5p {vdd} 19382.5p {vdd} 19397.5p 0 19632.5p 0 19647.5p {vdd} 20382.5p {vdd}
+ 20397.5p 0 20632.5p 0 20647.5p {vdd} 20882.5p {vdd} 20897.5p 0 21382.5p 0 21397.5p {vdd} 21632.5p {vdd}
+ 21647.5p 0 22382.5p 0 22397.5p {vdd} 23132.5p {vdd} 23147.5p 0 23382.5p 0 23397.5p {vdd} 23632.5p {vdd}
+ 23647.5p 0 23882.5p 0 23897.5p {vdd} 24882.5p {vdd} 24897.5p 0 25132.5p 0 25147.5p {vdd} 25632.5p {vdd}
+ 25647.5p 0 25882.5p 0 25897.5p {vdd} 27132.5p {vdd} 27147.5p 0 27382.5p 0 27397.5p {vdd} 29632.5p {vdd}
+ 29647.5p 0 29882.5p 0 29897.5p {vdd} 31132.5p {vdd} 31147.5p 0 31382.5p 0 31397.5p {vdd})
Esn2b sn2b_source 0 level sn2_source 1
Rsn2 sn2_source sn2 {300*res_scale}
Rsn2b sn2b_source sn2b {300*res_scale}
Vsp3 sp3_source 0 PWL(
+ 0p 0 445p 0 460p {vdd} 1195p {vdd} 1210p 0 1695p 0 1710p {vdd} 1945p {vdd}
+ 1960p 0 2195p 0 2210p {vdd} 2695p {vdd} 2710p 0 2945p 0 2960p {vdd} 3195p {vdd}
+ 3210p 0 4945p 0 4960p {vdd} 5445p {vdd} 5460p 0 5945p 0 5960p {vdd} 6195p {vdd}
+ 6210p 0 8195p 0 8210p {vdd} 8445p {vdd} 8460p 0 9945p 0 9960p {vdd} 10195p {vdd}
+ 10210p 0 10445p 0 10460p {vdd} 10695p {vdd} 10710p 0 11695p 0 11710p {vdd} 11945p {vdd}
+ 11960p 0 12445p 0 12460p {vdd} 12695p {vdd} 12710p 0 13445p 0 13460p {vdd} 14195p {vdd}
+ 14210p 0 15945p 0 15960p {vdd} 16195p {vdd} 16210p 0 17695p 0 17710p {vdd} 17945p {vdd}
+ 17960p 0 18195p 0 18210p {vdd} 18445p {vdd} 18460p 0 19195p 0 19210p {vdd} 19445p {vdd}
+ 19460p 0 20945p 0 20960p {vdd} 21195p {vdd} 21210p 0 21695p 0 21710p {vdd} 21945p {vdd}
+ 21960p 0 22195p 0 22210p {vdd} 22445p {vdd} 22460p 0 23945p 0 23960p {vdd} 24695p {vdd}
+ 24710p 0 24945p 0 24960p {vdd} 25445p {vdd} 25460p 0 26695p 0 26710p {vdd} 27195p {vdd}
+ 27210p 0 28195p 0 28210p {vdd} 28445p {vdd} 28460p 0 28695p 0 28710p {vdd} 28945p {vdd}
+ 28960p 0 29695p 0 29710p {vdd} 29945p {vdd} 29960p 0 30445p 0 30460p {vdd} 30695p {vdd}
+ 30710p 0 31695p 0 31710p {vdd} 31945p {vdd} 31960p 0)
Esp3b sp3b_source 0 level sp3_source 1
Rsp3 sp3_source sp3 {300*res_scale}
Rsp3b sp3b_source sp3b {300*res_scale}
Vsn3 sn3_source 0 PWL(
+ 0p 0 445p 0 460p {vdd} 4445p {vdd} 4460p 0 4695p 0 4710p {vdd} 5695p {vdd}
+ 5710p 0 5945p 0 5960p {vdd} 6945p {vdd} 6960p 0 7195p 0 7210p {vdd} 7695p {vdd}
+ 7710p 0 7945p 0 7960p {vdd} 10195p {vdd} 10210p 0 10445p 0 10460p {vdd} 10695p {vdd}
+ 10710p 0 11695p 0 11710p {vdd} 12695p {vdd} 12710p 0 12945p 0 12960p {vdd} 13195p {vdd}
+ 13210p 0 13445p 0 13460p {vdd} 14195p {vdd} 14210p 0 14445p 0 14460p {vdd} 15445p {vdd}
+ 15460p 0 15695p 0 15710p {vdd} 16945p {vdd} 16960p 0 17195p 0 17210p {vdd} 17945p {vdd}
+ 17960p 0 18195p 0 18210p {vdd} 18445p {vdd} 18460p 0 18945p 0 18960p {vdd} 19445p {vdd}
+ 19460p 0 19695p 0 19710p {vdd} 21445p {vdd} 21460p 0 21695p 0 21710p {vdd} 21945p {vdd}
+ 21960p 0 22195p 0 22210p {vdd} 22695p {vdd} 22710p 0 22945p 0 22960p {vdd} 23195p {vdd}
+ 23210p 0 23445p 0 23460p {vdd} 24695p {vdd} 24710p 0 24945p 0 24960p {vdd} 25945p {vdd}
+ 25960p 0 26195p 0 26210p {vdd} 27195p {vdd} 27210p 0 27695p 0 27710p {vdd} 29445p {vdd}
+ 29460p 0 29695p 0 29710p {vdd} 29945p {vdd} 29960p 0 30195p 0 30210p {vdd})
Esn3b sn3b_source 0 level sn3_source 1
Rsn3 sn3_source sn3 {300*res_scale}
Rsn3b sn3b_source sn3b {300*res_scale}

* force code, normal, then 10 (sn), then 11 (sp)
Vforce0 force0_source 0 PWL(
+ 0p 0 27192.5p 0 27207.5p {vdd})
Vforce1 force1_source 0 PWL(
+ 0p 0 22192.5p 0 22207.5p {vdd})
Rforce0 force0_source force0 {1k*res_scale}
Rforce1 force1_source force1 {1k*res_scale}

Xdfe sp0 sp0b sp1 sp1b sp2 sp2b sp3 sp3b sn0 sn0b sn1 sn1b sn2 sn2b sn3 sn3b force0 force1 ck0 ck90 ck180 ck270 d0 d1 d2 d3 vdd_dfe 0 rx_dfe
Xdes d0 d1 d2 d3 ck0 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 rx_word_clk vdd_des 0 rx_des4to16

* logic inputs
Cw0 w0 0 {2f*cap_scale}
Cw1 w1 0 {2f*cap_scale}
Cw2 w2 0 {2f*cap_scale}
Cw3 w3 0 {2f*cap_scale}
Cw4 w4 0 {2f*cap_scale}
Cw5 w5 0 {2f*cap_scale}
Cw6 w6 0 {2f*cap_scale}
Cw7 w7 0 {2f*cap_scale}
Cw8 w8 0 {2f*cap_scale}
Cw9 w9 0 {2f*cap_scale}
Cw10 w10 0 {2f*cap_scale}
Cw11 w11 0 {2f*cap_scale}
Cw12 w12 0 {2f*cap_scale}
Cw13 w13 0 {2f*cap_scale}
Cw14 w14 0 {2f*cap_scale}
Cw15 w15 0 {2f*cap_scale}
Cword rx_word_clk 0 {2f*cap_scale}

.tran 1p 34.7n 0 1p

.control
set noaskquit
run
let half = v(level)[0]/2
let t0 = 200p
let ui = 62.5p
let nbits = 512

* sent classes, force mode per bit (0 normal, 1 sn, 2 sp), checked bits
let splus = vector(512)*0
compose piece values 1 0 0 1 1 1 0 1 1 1 0 1 1 0 0 0 0 0 1 0 0 0 0 1 0 0 1 0 0 0 0 1 0 0 1 1 1 1 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0
let j = 0
while j < 64
  let splus[0+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1
let j = 0
while j < 64
  let splus[64+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 1 0 0 1 0 0 1 0 1 0 0 0 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 0 1 1 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 1 1 0 1 0 0 0 0 0
let j = 0
while j < 64
  let splus[128+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 1 0 0 0 0 0 1 1 0 1 1 1 0 0 0 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0 1 0 0 0 1 1 0 0 0 1 0 0 0 0 1 1 0 0 0 0
let j = 0
while j < 64
  let splus[192+j] = piece[j]
  let j = j + 1
end
compose piece values 1 0 0 0 0 0 1 0 1 1 0 0 1 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 1 0 1 1 0 0 1 0 0 0 1 1 0 1 0 1 1 0 0 0 0 1 0 0 0 0 1 0 0 1 0 1 0
let j = 0
while j < 64
  let splus[256+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 1 1 0 1 0 1 0 0 0 1 0 0 1 1 0 1 0 0 0 0 0 0 0 1 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 1 0 0 0 1
let j = 0
while j < 64
  let splus[320+j] = piece[j]
  let j = j + 1
end
compose piece values 0 1 1 1 0 0 1 0 1 1 0 1 0 0 1 1 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 0 0 1 1 0 1 0 0 1 0 0 0 1 1 0 0 0 0 0 0 0 1 0 0 0 0 0 0 0 1 1 0 1
let j = 0
while j < 64
  let splus[384+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 1 0 0 0 0 0 0 1 0 0 0 0 0 0 0 0 1 0 1 0 0 0 0 1 0 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 0 0 1 0 0 0
let j = 0
while j < 64
  let splus[448+j] = piece[j]
  let j = j + 1
end
let sminus = vector(512)*0
compose piece values 1 0 0 1 1 1 0 1 1 1 1 1 1 0 1 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 0 0 0 1 1 1 1 1 1 0 0 1 0 0 1 1 0 1 0 1 1 1 0 1
let j = 0
while j < 64
  let sminus[0+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 0 0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 0 0 1 0 1 1 0 1 1 0 1 1 0 1 1 1 1 1 1 1 1 1 1 0 1 0 1 1 0 0 1 1 0 0 1 0 0 1 1 1 1 0 1 1
let j = 0
while j < 64
  let sminus[64+j] = piece[j]
  let j = j + 1
end
compose piece values 1 0 1 1 1 1 1 1 1 0 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 0 1 0 1 1 1 0 1 0 1 1 0 0 0 1 0 0 1 1 0 0 1 0 0 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let sminus[128+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 0 1 0 1 1 1 1 1 1 1 0 1 1 1 1 1 1 0 1 1 0 1 1 1 1 0 0 0 1 1 1 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 0 0 1 1 1 0 1 1 1 1 0 1 1
let j = 0
while j < 64
  let sminus[192+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 0 1 1 1 1 1 1 1 0 0 1 1 1 1 1 1 1 1 1 0 1 1 1 0 1 0 0 1 0 1 1 1 1 0 1 1 0 0 0 1 1 1 1 0 1 1 1 0 0 0 1 0 1 1 1 1 1 1 1 0 1 1
let j = 0
while j < 64
  let sminus[256+j] = piece[j]
  let j = j + 1
end
compose piece values 0 1 0 1 1 0 1 1 1 1 0 1 0 1 0 1 1 1 1 0 1 1 0 1 1 1 0 0 1 0 0 1 1 0 1 1 1 0 1 0 0 1 1 1 1 0 0 0 1 1 1 1 1 1 0 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let sminus[320+j] = piece[j]
  let j = j + 1
end
compose piece values 0 1 1 1 0 1 1 0 1 1 0 1 1 1 1 1 1 0 1 1 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 1 1 0 1 1 1 0 1 1 1 1 0 0 0 1 1 0 1 0 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let sminus[384+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 0 1 1 0 1 1 0 0 0 0 1 1 1 1 0 1 1 1 1 0 1 1 1 1 1 1 1 1 0 1 1 0 0 0 1 1 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let sminus[448+j] = piece[j]
  let j = j + 1
end
let mode = vector(512)*0
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let j = 0
while j < 64
  let mode[0+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let j = 0
while j < 64
  let mode[64+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let j = 0
while j < 64
  let mode[128+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let j = 0
while j < 64
  let mode[192+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
let j = 0
while j < 64
  let mode[256+j] = piece[j]
  let j = j + 1
end
compose piece values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let mode[320+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
let j = 0
while j < 64
  let mode[384+j] = piece[j]
  let j = j + 1
end
compose piece values 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2
let j = 0
while j < 64
  let mode[448+j] = piece[j]
  let j = j + 1
end
let care = vector(512)*0
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[0+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[64+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[128+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[192+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[256+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[320+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[384+j] = piece[j]
  let j = j + 1
end
compose piece values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
let j = 0
while j < 64
  let care[448+j] = piece[j]
  let j = j + 1
end

* expected decisions from the rule
let expect = vector(nbits)*0
let previous = 0
let n = 0
while n < nbits
  let pick = sminus[n]
  if previous > 0.5
    let pick = splus[n]
  end
  if mode[n] = 1
    let pick = sminus[n]
  end
  if mode[n] = 2
    let pick = splus[n]
  end
  let expect[n] = pick
  let previous = pick
  let n = n + 1
end

* word samples at the falling edges of rx_word_clk, once the counter runs
let nwords = 0
let got = vector(16*40)*0
let falls = vector(40)*0
let edge = 1
while edge <= 44
  let tf = -1
  meas tran tf when v(rx_word_clk)=half fall=$&edge
  if tf < 0
    break
  end
  let edge = edge + 1
  if tf < t0 + 1n
    continue
  end
  let falls[nwords] = tf
  let i = 0
  while i < 16
    meas tran level_bit find v(w$&i) at=$&tf
    let got[16*nwords+i] = level_bit > half
    let i = i + 1
  end
  let nwords = nwords + 1
end

* latency search, w15 of word 0 is bit base, 250 ps to 3 ns old
let first = floor((falls[0] - t0 - 250p)/ui)
let best_score = -1e9
let best_base = 0
let candidate = 0
while candidate < 44
  let base = first - candidate
  let errors = 0
  let checked = 0
  let m = 0
  while m < nwords
    let i = 0
    while i < 16
      let n = base + 16*m - 15 + i
      if n >= 0
        if n < nbits
          if care[n] > 0.5
            let checked = checked + 1
            let errors = errors + abs(got[16*m+i] - expect[n])
          end
        end
      end
      let i = i + 1
    end
    let m = m + 1
  end
  let score = checked - 4*errors
  if score > best_score
    let best_score = score
    let best_base = base
  end
  let candidate = candidate + 1
end

* word by word at the best latency
let word_errors = 0
let words_checked = 0
let forced_words_checked = 0
let m = 0
while m < nwords
  let whole = 1
  let wrong = 0
  let i = 0
  while i < 16
    let n = best_base + 16*m - 15 + i
    if n < 0
      let whole = 0
    else
      if n >= nbits
        let whole = 0
      else
        if care[n] < 0.5
          let whole = 0
        end
        if abs(got[16*m+i] - expect[n]) > 0.5
          let wrong = 1
        end
      end
    end
    let i = i + 1
  end
  if whole > 0.5
    let words_checked = words_checked + 1
    let word_errors = word_errors + wrong
    if mode[best_base + 16*m] > 0.5
      let forced_words_checked = forced_words_checked + 1
    end
  end
  let m = m + 1
end
let latency_ps = (falls[0] - 500p - (t0 + (best_base - 15)*ui))*1e12

* decision ready, last crossing of latch k after its edge
let ready_worst = 0
let selector_worst = -1
let hold_worst = 1
let n = 8
while n < nbits
  let lane = n - 4*floor(n/4)
  let ts = t0 + n*ui
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  set lanename = "$&lane"
  let tfrom = ts + 20p
  let tto = ts + 250p
  let tc = -1
  meas tran tc when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=last from=$&tfrom to=$&tto
  if tc > 0
    let ready = tc - ts
    if ready > ready_worst
      let ready_worst = ready
    end
  end
  let tc = -1
  meas tran tc when v(xdfe.dec{$lanename})=v(xdfe.dec{$lanename}b) cross=last from=$&tfrom to=$&tto
  if tc > 0
    if tc - ts - 65p > selector_worst
      let selector_worst = tc - ts - 65p
    end
  end
  let tfrom = ts + 250p
  let tto = ts + 500p
  let tc = -1
  meas tran tc when v(xdfe.q{$lanename})=v(xdfe.q{$lanename}b) cross=1 from=$&tfrom to=$&tto
  if tc > 0
    let hold = tc - ts - 250p
    if hold < hold_worst
      let hold_worst = hold
    end
  end
  let n = n + 1
end
let decision_ready_ps = ready_worst*1e12
let selector_ps = selector_worst*1e12
let retime_setup_ps = (250p - ready_worst)*1e12
let retime_hold_ps = hold_worst*1e12

* lane outputs against the rising edge of phase k+2
let lane_min = 1
let lane_max = 0
let n = 8
while n < nbits
  let lane = n - 4*floor(n/4)
  let tr = t0 + n*ui + 125p
  if care[n] < 0.5
    let n = n + 1
    continue
  end
  let tfrom = tr - 60p
  let tto = tr + 120p
  let tc = -1
  meas tran tc when v(d$&lane)=half cross=last from=$&tfrom to=$&tto
  if tc > 0
    if tc - tr < lane_min
      let lane_min = tc - tr
    end
    if tc - tr > lane_max
      let lane_max = tc - tr
    end
  end
  let n = n + 1
end
let lane_out_min_ps = lane_min*1e12
let lane_out_max_ps = lane_max*1e12

* word changes around each rx_word_clk rising edge
let settle = 0
let earliest = 1
let m = 1
while m < nwords
  let tr = falls[m] - 500p
  let tfrom = tr - 200p
  let tto = tr + 900p
  let i = 0
  while i < 16
    let tc = -1
    meas tran tc when v(w$&i)=half cross=last from=$&tfrom to=$&tto
    if tc > 0
      if tc - tr > settle
        let settle = tc - tr
      end
    end
    let tc = -1
    meas tran tc when v(w$&i)=half cross=1 from=$&tfrom to=$&tto
    if tc > 0
      if tc - tr < earliest
        let earliest = tc - tr
      end
    end
    let i = i + 1
  end
  let m = m + 1
end
let word_settle_ps = settle*1e12
let word_hold_ps = earliest*1e12

* deserializer windows, closing after ck0 rises
let close_min = 1
let close_max = 0
foreach window xdes.win xdes.q0win xdes.q1win xdes.ab
  let tc = -1
  meas tran tc when v($window)=half fall=3
  if tc > 0
    let k0 = floor((tc - t0)/250p + 0.5)
    let gap = tc - t0 - k0*250p
    if gap < close_min
      let close_min = gap
    end
    if gap > close_max
      let close_max = gap
    end
  end
end
let capture_setup_ps = (62.5p - lane_max + close_min)*1e12
let capture_hold_ps = (62.5p + lane_min - close_max)*1e12

* word clock against ck0
let tw = -1
meas tran tw when v(rx_word_clk)=half rise=2
let k0 = floor((tw - t0)/250p)
let word_clock_delay_ps = (tw - t0 - k0*250p)*1e12

* supply power over whole words
let tfrom = falls[1]
let tto = falls[nwords-1]
meas tran idfe avg i(vdfe) from=$&tfrom to=$&tto
meas tran ides avg i(vdes) from=$&tfrom to=$&tto
let dfe_power_mw = -idfe*v(level)[0]*1e3
let des_power_mw = -ides*v(level)[0]*1e3

echo "word_errors = $&word_errors"
echo "words_checked = $&words_checked"
echo "forced_words_checked = $&forced_words_checked"
echo "latency_ps = $&latency_ps"
echo "decision_ready_ps = $&decision_ready_ps"
echo "selector_ps = $&selector_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "retime_hold_ps = $&retime_hold_ps"
echo "lane_out_min_ps = $&lane_out_min_ps"
echo "lane_out_max_ps = $&lane_out_max_ps"
echo "capture_setup_ps = $&capture_setup_ps"
echo "capture_hold_ps = $&capture_hold_ps"
echo "word_settle_ps = $&word_settle_ps"
echo "word_hold_ps = $&word_hold_ps"
echo "word_clock_delay_ps = $&word_clock_delay_ps"
echo "dfe_power_mw = $&dfe_power_mw"
echo "des_power_mw = $&des_power_mw"
.endc

.end
