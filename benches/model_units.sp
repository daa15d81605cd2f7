model_units: one sample of 128 array units on a common gate line, for the unit current's spread
* run with the kit's mismatch sections in place of the corner's, so that each instance draws its own
* mismatch; the gate line comes from a 48-unit replica at the array's 0.75 uA, the drains sit at the
* sum node's level at the corner of the supply (corner_index is -1 at slow, 1 at fast)

Vdd vdd 0 {vdd}
Iline vdd line 0.75u
XMrep line line 0 0 sg13_lv_nmos w=0.5u l=10u m=48
Vbus drain_bus 0 {0.228-0.072*(vdd-1.2)/0.12}

.subckt metered_unit bus line
Vmeter bus drain 0
XMu drain line 0 0 sg13_lv_nmos w=0.5u l=10u
.ends metered_unit

Xu0 drain_bus line metered_unit
Xu1 drain_bus line metered_unit
Xu2 drain_bus line metered_unit
Xu3 drain_bus line metered_unit
Xu4 drain_bus line metered_unit
Xu5 drain_bus line metered_unit
Xu6 drain_bus line metered_unit
Xu7 drain_bus line metered_unit
Xu8 drain_bus line metered_unit
Xu9 drain_bus line metered_unit
Xu10 drain_bus line metered_unit
Xu11 drain_bus line metered_unit
Xu12 drain_bus line metered_unit
Xu13 drain_bus line metered_unit
Xu14 drain_bus line metered_unit
Xu15 drain_bus line metered_unit
Xu16 drain_bus line metered_unit
Xu17 drain_bus line metered_unit
Xu18 drain_bus line metered_unit
Xu19 drain_bus line metered_unit
Xu20 drain_bus line metered_unit
Xu21 drain_bus line metered_unit
Xu22 drain_bus line metered_unit
Xu23 drain_bus line metered_unit
Xu24 drain_bus line metered_unit
Xu25 drain_bus line metered_unit
Xu26 drain_bus line metered_unit
Xu27 drain_bus line metered_unit
Xu28 drain_bus line metered_unit
Xu29 drain_bus line metered_unit
Xu30 drain_bus line metered_unit
Xu31 drain_bus line metered_unit
Xu32 drain_bus line metered_unit
Xu33 drain_bus line metered_unit
Xu34 drain_bus line metered_unit
Xu35 drain_bus line metered_unit
Xu36 drain_bus line metered_unit
Xu37 drain_bus line metered_unit
Xu38 drain_bus line metered_unit
Xu39 drain_bus line metered_unit
Xu40 drain_bus line metered_unit
Xu41 drain_bus line metered_unit
Xu42 drain_bus line metered_unit
Xu43 drain_bus line metered_unit
Xu44 drain_bus line metered_unit
Xu45 drain_bus line metered_unit
Xu46 drain_bus line metered_unit
Xu47 drain_bus line metered_unit
Xu48 drain_bus line metered_unit
Xu49 drain_bus line metered_unit
Xu50 drain_bus line metered_unit
Xu51 drain_bus line metered_unit
Xu52 drain_bus line metered_unit
Xu53 drain_bus line metered_unit
Xu54 drain_bus line metered_unit
Xu55 drain_bus line metered_unit
Xu56 drain_bus line metered_unit
Xu57 drain_bus line metered_unit
Xu58 drain_bus line metered_unit
Xu59 drain_bus line metered_unit
Xu60 drain_bus line metered_unit
Xu61 drain_bus line metered_unit
Xu62 drain_bus line metered_unit
Xu63 drain_bus line metered_unit
Xu64 drain_bus line metered_unit
Xu65 drain_bus line metered_unit
Xu66 drain_bus line metered_unit
Xu67 drain_bus line metered_unit
Xu68 drain_bus line metered_unit
Xu69 drain_bus line metered_unit
Xu70 drain_bus line metered_unit
Xu71 drain_bus line metered_unit
Xu72 drain_bus line metered_unit
Xu73 drain_bus line metered_unit
Xu74 drain_bus line metered_unit
Xu75 drain_bus line metered_unit
Xu76 drain_bus line metered_unit
Xu77 drain_bus line metered_unit
Xu78 drain_bus line metered_unit
Xu79 drain_bus line metered_unit
Xu80 drain_bus line metered_unit
Xu81 drain_bus line metered_unit
Xu82 drain_bus line metered_unit
Xu83 drain_bus line metered_unit
Xu84 drain_bus line metered_unit
Xu85 drain_bus line metered_unit
Xu86 drain_bus line metered_unit
Xu87 drain_bus line metered_unit
Xu88 drain_bus line metered_unit
Xu89 drain_bus line metered_unit
Xu90 drain_bus line metered_unit
Xu91 drain_bus line metered_unit
Xu92 drain_bus line metered_unit
Xu93 drain_bus line metered_unit
Xu94 drain_bus line metered_unit
Xu95 drain_bus line metered_unit
Xu96 drain_bus line metered_unit
Xu97 drain_bus line metered_unit
Xu98 drain_bus line metered_unit
Xu99 drain_bus line metered_unit
Xu100 drain_bus line metered_unit
Xu101 drain_bus line metered_unit
Xu102 drain_bus line metered_unit
Xu103 drain_bus line metered_unit
Xu104 drain_bus line metered_unit
Xu105 drain_bus line metered_unit
Xu106 drain_bus line metered_unit
Xu107 drain_bus line metered_unit
Xu108 drain_bus line metered_unit
Xu109 drain_bus line metered_unit
Xu110 drain_bus line metered_unit
Xu111 drain_bus line metered_unit
Xu112 drain_bus line metered_unit
Xu113 drain_bus line metered_unit
Xu114 drain_bus line metered_unit
Xu115 drain_bus line metered_unit
Xu116 drain_bus line metered_unit
Xu117 drain_bus line metered_unit
Xu118 drain_bus line metered_unit
Xu119 drain_bus line metered_unit
Xu120 drain_bus line metered_unit
Xu121 drain_bus line metered_unit
Xu122 drain_bus line metered_unit
Xu123 drain_bus line metered_unit
Xu124 drain_bus line metered_unit
Xu125 drain_bus line metered_unit
Xu126 drain_bus line metered_unit
Xu127 drain_bus line metered_unit

.control
option num_threads=1
op
let currents = vector(128)
let currents[0] = i(v.xu0.vmeter)
let currents[1] = i(v.xu1.vmeter)
let currents[2] = i(v.xu2.vmeter)
let currents[3] = i(v.xu3.vmeter)
let currents[4] = i(v.xu4.vmeter)
let currents[5] = i(v.xu5.vmeter)
let currents[6] = i(v.xu6.vmeter)
let currents[7] = i(v.xu7.vmeter)
let currents[8] = i(v.xu8.vmeter)
let currents[9] = i(v.xu9.vmeter)
let currents[10] = i(v.xu10.vmeter)
let currents[11] = i(v.xu11.vmeter)
let currents[12] = i(v.xu12.vmeter)
let currents[13] = i(v.xu13.vmeter)
let currents[14] = i(v.xu14.vmeter)
let currents[15] = i(v.xu15.vmeter)
let currents[16] = i(v.xu16.vmeter)
let currents[17] = i(v.xu17.vmeter)
let currents[18] = i(v.xu18.vmeter)
let currents[19] = i(v.xu19.vmeter)
let currents[20] = i(v.xu20.vmeter)
let currents[21] = i(v.xu21.vmeter)
let currents[22] = i(v.xu22.vmeter)
let currents[23] = i(v.xu23.vmeter)
let currents[24] = i(v.xu24.vmeter)
let currents[25] = i(v.xu25.vmeter)
let currents[26] = i(v.xu26.vmeter)
let currents[27] = i(v.xu27.vmeter)
let currents[28] = i(v.xu28.vmeter)
let currents[29] = i(v.xu29.vmeter)
let currents[30] = i(v.xu30.vmeter)
let currents[31] = i(v.xu31.vmeter)
let currents[32] = i(v.xu32.vmeter)
let currents[33] = i(v.xu33.vmeter)
let currents[34] = i(v.xu34.vmeter)
let currents[35] = i(v.xu35.vmeter)
let currents[36] = i(v.xu36.vmeter)
let currents[37] = i(v.xu37.vmeter)
let currents[38] = i(v.xu38.vmeter)
let currents[39] = i(v.xu39.vmeter)
let currents[40] = i(v.xu40.vmeter)
let currents[41] = i(v.xu41.vmeter)
let currents[42] = i(v.xu42.vmeter)
let currents[43] = i(v.xu43.vmeter)
let currents[44] = i(v.xu44.vmeter)
let currents[45] = i(v.xu45.vmeter)
let currents[46] = i(v.xu46.vmeter)
let currents[47] = i(v.xu47.vmeter)
let currents[48] = i(v.xu48.vmeter)
let currents[49] = i(v.xu49.vmeter)
let currents[50] = i(v.xu50.vmeter)
let currents[51] = i(v.xu51.vmeter)
let currents[52] = i(v.xu52.vmeter)
let currents[53] = i(v.xu53.vmeter)
let currents[54] = i(v.xu54.vmeter)
let currents[55] = i(v.xu55.vmeter)
let currents[56] = i(v.xu56.vmeter)
let currents[57] = i(v.xu57.vmeter)
let currents[58] = i(v.xu58.vmeter)
let currents[59] = i(v.xu59.vmeter)
let currents[60] = i(v.xu60.vmeter)
let currents[61] = i(v.xu61.vmeter)
let currents[62] = i(v.xu62.vmeter)
let currents[63] = i(v.xu63.vmeter)
let currents[64] = i(v.xu64.vmeter)
let currents[65] = i(v.xu65.vmeter)
let currents[66] = i(v.xu66.vmeter)
let currents[67] = i(v.xu67.vmeter)
let currents[68] = i(v.xu68.vmeter)
let currents[69] = i(v.xu69.vmeter)
let currents[70] = i(v.xu70.vmeter)
let currents[71] = i(v.xu71.vmeter)
let currents[72] = i(v.xu72.vmeter)
let currents[73] = i(v.xu73.vmeter)
let currents[74] = i(v.xu74.vmeter)
let currents[75] = i(v.xu75.vmeter)
let currents[76] = i(v.xu76.vmeter)
let currents[77] = i(v.xu77.vmeter)
let currents[78] = i(v.xu78.vmeter)
let currents[79] = i(v.xu79.vmeter)
let currents[80] = i(v.xu80.vmeter)
let currents[81] = i(v.xu81.vmeter)
let currents[82] = i(v.xu82.vmeter)
let currents[83] = i(v.xu83.vmeter)
let currents[84] = i(v.xu84.vmeter)
let currents[85] = i(v.xu85.vmeter)
let currents[86] = i(v.xu86.vmeter)
let currents[87] = i(v.xu87.vmeter)
let currents[88] = i(v.xu88.vmeter)
let currents[89] = i(v.xu89.vmeter)
let currents[90] = i(v.xu90.vmeter)
let currents[91] = i(v.xu91.vmeter)
let currents[92] = i(v.xu92.vmeter)
let currents[93] = i(v.xu93.vmeter)
let currents[94] = i(v.xu94.vmeter)
let currents[95] = i(v.xu95.vmeter)
let currents[96] = i(v.xu96.vmeter)
let currents[97] = i(v.xu97.vmeter)
let currents[98] = i(v.xu98.vmeter)
let currents[99] = i(v.xu99.vmeter)
let currents[100] = i(v.xu100.vmeter)
let currents[101] = i(v.xu101.vmeter)
let currents[102] = i(v.xu102.vmeter)
let currents[103] = i(v.xu103.vmeter)
let currents[104] = i(v.xu104.vmeter)
let currents[105] = i(v.xu105.vmeter)
let currents[106] = i(v.xu106.vmeter)
let currents[107] = i(v.xu107.vmeter)
let currents[108] = i(v.xu108.vmeter)
let currents[109] = i(v.xu109.vmeter)
let currents[110] = i(v.xu110.vmeter)
let currents[111] = i(v.xu111.vmeter)
let currents[112] = i(v.xu112.vmeter)
let currents[113] = i(v.xu113.vmeter)
let currents[114] = i(v.xu114.vmeter)
let currents[115] = i(v.xu115.vmeter)
let currents[116] = i(v.xu116.vmeter)
let currents[117] = i(v.xu117.vmeter)
let currents[118] = i(v.xu118.vmeter)
let currents[119] = i(v.xu119.vmeter)
let currents[120] = i(v.xu120.vmeter)
let currents[121] = i(v.xu121.vmeter)
let currents[122] = i(v.xu122.vmeter)
let currents[123] = i(v.xu123.vmeter)
let currents[124] = i(v.xu124.vmeter)
let currents[125] = i(v.xu125.vmeter)
let currents[126] = i(v.xu126.vmeter)
let currents[127] = i(v.xu127.vmeter)
let unit_mean = mean(currents)
let unit_sigma = sqrt(mean((currents - unit_mean)^2) * 128 / 127)
echo "unit_mean = $&unit_mean"
echo "unit_sigma = $&unit_sigma"
echo "unit_count = 128"
.endc
.end
