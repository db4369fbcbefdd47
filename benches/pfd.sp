pfd bench: dead-zone thresholds, passed charge and 90-degree flag from a phase sweep

.include ../spice/divider.spice

* supply and bias
Vdd vdd 0 {vdd}
Xbias vdd 0 ib_rest ib_rest ib_rest ib_rest ib_rest ib_rest
+ ib_div ib_rest ib_rest ib_fll ib_rest vswing vpre_low vpre_mid vpre_high bias
* unused bias outputs into 0.7 V, a receiver's diode level
Vreceivers ib_rest 0 0.7

* oscillator at the tap buffer's level: 1.6 V common mode, 0.5 V differential peak, 200 ohm
Vosc_p osc_p 0 sin(1.6 0.25 4g 0 0 0)
Vosc_n osc_n 0 sin(1.6 0.25 4g 0 0 180)
Rosc_p osc_p inp 200
Rosc_n osc_n inn 200
Vrst rst 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
Xdiv vdd 0 inp inn ib_div rst div8 div16 div32 div64 divider
* logic clock loads
Cdiv8 div8 0 5f
Cdiv64 div64 0 10f

* reference: 125 MHz through 50 ohm with 0.3 ns edges and 0.5 pF of pad
* each rising edge sits E degrees before its div32 rise (python3 -m cobquad.pfd_bench --stimulus)
Vref ref_src 0 pwl(
+ 0.0000n 0 2.9844n 0 3.2844n {vdd} 6.9844n {vdd}
+ 7.2844n 0 10.9844n 0 11.2844n {vdd} 14.9844n {vdd}
+ 15.2844n 0 18.9844n 0 19.2844n {vdd} 22.9844n {vdd}
+ 23.2844n 0 26.9844n 0 27.2844n {vdd} 30.9844n {vdd}
+ 31.2844n 0 36.5400n 0 36.8400n {vdd} 40.5400n {vdd}
+ 40.8400n 0 45.8733n 0 46.1733n {vdd} 49.8733n {vdd}
+ 50.1733n 0 55.2067n 0 55.5067n {vdd} 59.2067n {vdd}
+ 59.5067n 0 63.1178n 0 63.4178n {vdd} 67.1178n {vdd}
+ 67.4178n 0 71.0733n 0 71.3733n {vdd} 75.0733n {vdd}
+ 75.3733n 0 79.0289n 0 79.3289n {vdd} 83.0289n {vdd}
+ 83.3289n 0 86.9844n 0 87.2844n {vdd} 90.9844n {vdd}
+ 91.2844n 0 94.9400n 0 95.2400n {vdd} 98.9400n {vdd}
+ 99.2400n 0 102.8956n 0 103.1956n {vdd} 106.8956n {vdd}
+ 107.1956n 0 110.8511n 0 111.1511n {vdd} 114.8511n {vdd}
+ 115.1511n 0 118.8067n 0 119.1067n {vdd} 122.8067n {vdd}
+ 123.1067n 0 126.7622n 0 127.0622n {vdd} 130.7622n {vdd}
+ 131.0622n 0 134.7178n 0 135.0178n {vdd} 138.7178n {vdd}
+ 139.0178n 0 142.6733n 0 142.9733n {vdd} 146.6733n {vdd}
+ 146.9733n 0 150.6289n 0 150.9289n {vdd} 154.6289n {vdd}
+ 154.9289n 0 158.5844n 0 158.8844n {vdd} 162.5844n {vdd}
+ 162.8844n 0 166.5400n 0 166.8400n {vdd} 170.5400n {vdd}
+ 170.8400n 0 174.4956n 0 174.7956n {vdd} 178.4956n {vdd}
+ 178.7956n 0 182.4511n 0 182.7511n {vdd} 186.4511n {vdd}
+ 186.7511n 0 190.4067n 0 190.7067n {vdd} 194.4067n {vdd}
+ 194.7067n 0 198.3622n 0 198.6622n {vdd} 202.3622n {vdd}
+ 202.6622n 0 205.6511n 0 205.9511n {vdd} 209.6511n {vdd}
+ 209.9511n 0 213.0289n 0 213.3289n {vdd} 217.0289n {vdd}
+ 217.3289n 0 220.9400n 0 221.2400n {vdd} 224.9400n {vdd}
+ 225.2400n 0 228.8511n 0 229.1511n {vdd} 232.8511n {vdd}
+ 233.1511n 0 236.7622n 0 237.0622n {vdd} 240.7622n {vdd}
+ 241.0622n 0 244.6733n 0 244.9733n {vdd} 248.6733n {vdd}
+ 248.9733n 0 252.5844n 0 252.8844n {vdd} 256.5844n {vdd}
+ 256.8844n 0 260.4956n 0 260.7956n {vdd} 264.4956n {vdd}
+ 264.7956n 0 268.4067n 0 268.7067n {vdd} 272.4067n {vdd}
+ 272.7067n 0 276.3178n 0 276.6178n {vdd} 280.3178n {vdd}
+ 280.6178n 0 284.2289n 0 284.5289n {vdd} 288.2289n {vdd}
+ 288.5289n 0 291.2067n 0 291.5067n {vdd} 295.2067n {vdd}
+ 295.5067n 0 297.8733n 0 298.1733n {vdd} 301.8733n {vdd}
+ 302.1733n 0 304.8511n 0 305.1511n {vdd} 308.8511n {vdd}
+ 309.1511n 0 312.7622n 0 313.0622n {vdd} 316.7622n {vdd}
+ 317.0622n 0 320.6733n 0 320.9733n {vdd} 324.6733n {vdd}
+ 324.9733n 0 328.5844n 0 328.8844n {vdd} 332.5844n {vdd}
+ 332.8844n 0 336.4956n 0 336.7956n {vdd} 340.4956n {vdd}
+ 340.7956n 0 344.4067n 0 344.7067n {vdd} 348.4067n {vdd}
+ 348.7067n 0 352.3178n 0 352.6178n {vdd} 356.3178n {vdd}
+ 356.6178n 0 360.2289n 0 360.5289n {vdd} 364.2289n {vdd}
+ 364.5289n 0 368.1400n 0 368.4400n {vdd} 372.1400n {vdd}
+ 372.4400n 0 376.0511n 0 376.3511n {vdd} 380.0511n {vdd}
+ 380.3511n 0 383.4289n 0 383.7289n {vdd} 387.4289n {vdd}
+ 387.7289n 0 390.7178n 0 391.0178n {vdd} 394.7178n {vdd}
+ 395.0178n 0 398.6733n 0 398.9733n {vdd} 402.6733n {vdd}
+ 402.9733n 0 406.6289n 0 406.9289n {vdd} 410.6289n {vdd}
+ 410.9289n 0 414.5844n 0 414.8844n {vdd} 418.5844n {vdd}
+ 418.8844n 0 422.5400n 0 422.8400n {vdd} 426.5400n {vdd}
+ 426.8400n 0 430.4956n 0 430.7956n {vdd} 434.4956n {vdd}
+ 434.7956n 0 438.4511n 0 438.7511n {vdd} 442.4511n {vdd}
+ 442.7511n 0 446.4067n 0 446.7067n {vdd} 450.4067n {vdd}
+ 450.7067n 0 454.3622n 0 454.6622n {vdd} 458.3622n {vdd}
+ 458.6622n 0 462.3178n 0 462.6178n {vdd} 466.3178n {vdd}
+ 466.6178n 0 470.2733n 0 470.5733n {vdd} 474.2733n {vdd}
+ 474.5733n 0 478.2289n 0 478.5289n {vdd} 482.2289n {vdd}
+ 482.5289n 0 486.1844n 0 486.4844n {vdd} 490.1844n {vdd}
+ 490.4844n 0 494.1400n 0 494.4400n {vdd} 498.1400n {vdd}
+ 498.4400n 0 502.0956n 0 502.3956n {vdd} 506.0956n {vdd}
+ 506.3956n 0 510.0511n 0 510.3511n {vdd} 514.0511n {vdd}
+ 514.3511n 0 518.0067n 0 518.3067n {vdd} 522.0067n {vdd}
+ 522.3067n 0 525.9622n 0 526.2622n {vdd} 529.9622n {vdd}
+ 530.2622n 0 533.8733n 0 534.1733n {vdd} 537.8733n {vdd}
+ 538.1733n 0 541.8733n 0 542.1733n {vdd} 545.8733n {vdd}
+ 546.1733n 0 549.9844n 0 550.2844n {vdd} 553.9844n {vdd}
+ 554.2844n 0 558.0289n 0 558.3289n {vdd} 562.0289n {vdd}
+ 562.3289n 0 566.0733n 0 566.3733n {vdd} 570.0733n {vdd}
+ 570.3733n 0 574.1178n 0 574.4178n {vdd} 578.1178n {vdd}
+ 578.4178n 0 582.1622n 0 582.4622n {vdd} 586.1622n {vdd}
+ 586.4622n 0 590.2067n 0 590.5067n {vdd} 594.2067n {vdd}
+ 594.5067n 0 598.2511n 0 598.5511n {vdd} 602.2511n {vdd}
+ 602.5511n 0 606.2956n 0 606.5956n {vdd} 610.2956n {vdd}
+ 610.5956n 0 614.3400n 0 614.6400n {vdd} 618.3400n {vdd}
+ 618.6400n 0 622.3844n 0 622.6844n {vdd} 626.3844n {vdd}
+ 626.6844n 0 630.4289n 0 630.7289n {vdd} 634.4289n {vdd}
+ 634.7289n 0 638.4733n 0 638.7733n {vdd} 642.4733n {vdd}
+ 642.7733n 0 646.5178n 0 646.8178n {vdd} 650.5178n {vdd}
+ 650.8178n 0 654.5622n 0 654.8622n {vdd} 658.5622n {vdd}
+ 658.8622n 0 662.6067n 0 662.9067n {vdd} 666.6067n {vdd}
+ 666.9067n 0 670.6511n 0 670.9511n {vdd} 674.6511n {vdd}
+ 674.9511n 0 678.6956n 0 678.9956n {vdd} 682.6956n {vdd}
+ 682.9956n 0 687.4289n 0 687.7289n {vdd} 691.4289n {vdd}
+ 691.7289n 0 696.0956n 0 696.3956n {vdd} 700.0956n {vdd}
+ 700.3956n 0 704.1844n 0 704.4844n {vdd} 708.1844n {vdd}
+ 708.4844n 0 712.2733n 0 712.5733n {vdd} 716.2733n {vdd}
+ 716.5733n 0 720.3622n 0 720.6622n {vdd} 724.3622n {vdd}
+ 724.6622n 0 728.4511n 0 728.7511n {vdd} 732.4511n {vdd}
+ 732.7511n 0 736.5400n 0 736.8400n {vdd} 740.5400n {vdd}
+ 740.8400n 0 744.6289n 0 744.9289n {vdd} 748.6289n {vdd}
+ 748.9289n 0 752.7178n 0 753.0178n {vdd} 756.7178n {vdd}
+ 757.0178n 0 760.8067n 0 761.1067n {vdd} 764.8067n {vdd}
+ 765.1067n 0 769.8733n 0 770.1733n {vdd} 773.8733n {vdd}
+ 774.1733n 0 779.2067n 0 779.5067n {vdd} 783.2067n {vdd}
+ 783.5067n 0 788.2733n 0 788.5733n {vdd} 792.2733n {vdd}
+ 792.5733n 0 796.3622n 0 796.6622n {vdd} 800.3622n {vdd}
+ 800.6622n 0 804.4511n 0 804.7511n {vdd} 808.4511n {vdd}
+ 808.7511n 0 812.5400n 0 812.8400n {vdd} 816.5400n {vdd}
+ 816.8400n 0 820.6289n 0 820.9289n {vdd} 824.6289n {vdd}
+ 824.9289n 0 828.7178n 0 829.0178n {vdd} 832.7178n {vdd}
+ 833.0178n 0 836.8067n 0 837.1067n {vdd} 840.8067n {vdd}
+ 841.1067n 0 844.8956n 0 845.1956n {vdd} 848.8956n {vdd}
+ 849.1956n 0 852.9844n 0 853.2844n {vdd} 856.9844n {vdd}
+ 857.2844n 0 861.6511n 0 861.9511n {vdd} 865.6511n {vdd}
+ 865.9511n 0 870.3844n 0 870.6844n {vdd} 874.3844n {vdd}
+ 874.6844n 0 878.4289n 0 878.7289n {vdd} 882.4289n {vdd}
+ 882.7289n 0 886.4733n 0 886.7733n {vdd} 890.4733n {vdd}
+ 890.7733n 0 894.5178n 0 894.8178n {vdd} 898.5178n {vdd}
+ 898.8178n 0 902.5622n 0 902.8622n {vdd} 906.5622n {vdd}
+ 906.8622n 0 910.6067n 0 910.9067n {vdd} 914.6067n {vdd}
+ 914.9067n 0 918.6511n 0 918.9511n {vdd} 922.6511n {vdd}
+ 922.9511n 0 926.6956n 0 926.9956n {vdd} 930.6956n {vdd}
+ 930.9956n 0 934.7400n 0 935.0400n {vdd} 938.7400n {vdd}
+ 939.0400n 0 942.7844n 0 943.0844n {vdd} 946.7844n {vdd}
+ 947.0844n 0 950.8289n 0 951.1289n {vdd} 954.8289n {vdd}
+ 955.1289n 0 958.8733n 0 959.1733n {vdd} 962.8733n {vdd}
+ 963.1733n 0 966.9178n 0 967.2178n {vdd} 970.9178n {vdd}
+ 971.2178n 0 974.9622n 0 975.2622n {vdd} 978.9622n {vdd}
+ 979.2622n 0 983.0067n 0 983.3067n {vdd} 987.0067n {vdd}
+ 987.3067n 0 991.0511n 0 991.3511n {vdd} 995.0511n {vdd}
+ 995.3511n 0 999.0956n 0 999.3956n {vdd} 1003.0956n {vdd}
+ 1003.3956n 0 1007.2067n 0 1007.5067n {vdd} 1011.2067n {vdd}
+ 1011.5067n 0
+ )
Rref ref_src ref_pad 50
Cpad ref_pad 0 0.5p
Xref vdd 0 ref_pad ref_ck ref_buf
* the pulser's input beside the PFD
Cpulser ref_ck 0 5f

* guard high for the warm-up cycles puts the PFD on the right side, then clear
Vguard guard 0 pwl(0 {vdd} 22n {vdd} 22.1n 0)
Vclear clear 0 pwl(0 0 24n 0 24.1n {vdd} 25n {vdd} 25.1n 0)
Xpfd vdd 0 ref_ck div32 div16 0 guard clear up dn flag activity pfd_dz
Xcp vdd 0 up dn vdd ib_fll out fll_cp
* loop filter held at mid-window
Vout out 0 0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 10p 1014.840n 0 10p
let charge = integ(i(Vout))
linearize v(ref_ck) v(div32) v(flag) charge
wrdata pfd_sweep.txt v(ref_ck) v(div32) v(flag) charge
.endc

.end
