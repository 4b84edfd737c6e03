* Feedback string and tap selector
.subckt fb_string SENSE FB S0 S0B S1 S1B S2 S2B S3 S3B VSS

* Tap k sits at 5/(10+k) of the string. Every segment is built from one rppd unit
* (w=1u l=1.25u, about 400 Ohm) in series and parallel, so that the ratios hold over corners
* and temperature. 151 units give about 60 kOhm and a worst tap error of 0.03 %.

* Bottom segment, 151/5 units
XR1 VSS N15_1 VSS rppd w=1u l=1.25u
XR2 N15_1 N15_2 VSS rppd w=1u l=1.25u
XR3 N15_2 N15_3 VSS rppd w=1u l=1.25u
XR4 N15_3 N15_4 VSS rppd w=1u l=1.25u
XR5 N15_4 N15_5 VSS rppd w=1u l=1.25u
XR6 N15_5 N15_6 VSS rppd w=1u l=1.25u
XR7 N15_6 N15_7 VSS rppd w=1u l=1.25u
XR8 N15_7 N15_8 VSS rppd w=1u l=1.25u
XR9 N15_8 N15_9 VSS rppd w=1u l=1.25u
XR10 N15_9 N15_10 VSS rppd w=1u l=1.25u
XR11 N15_10 N15_11 VSS rppd w=1u l=1.25u
XR12 N15_11 N15_12 VSS rppd w=1u l=1.25u
XR13 N15_12 N15_13 VSS rppd w=1u l=1.25u
XR14 N15_13 N15_14 VSS rppd w=1u l=1.25u
XR15 N15_14 N15_15 VSS rppd w=1u l=1.25u
XR16 N15_15 N15_16 VSS rppd w=1u l=1.25u
XR17 N15_16 N15_17 VSS rppd w=1u l=1.25u
XR18 N15_17 N15_18 VSS rppd w=1u l=1.25u
XR19 N15_18 N15_19 VSS rppd w=1u l=1.25u
XR20 N15_19 N15_20 VSS rppd w=1u l=1.25u
XR21 N15_20 N15_21 VSS rppd w=1u l=1.25u
XR22 N15_21 N15_22 VSS rppd w=1u l=1.25u
XR23 N15_22 N15_23 VSS rppd w=1u l=1.25u
XR24 N15_23 N15_24 VSS rppd w=1u l=1.25u
XR25 N15_24 N15_25 VSS rppd w=1u l=1.25u
XR26 N15_25 N15_26 VSS rppd w=1u l=1.25u
XR27 N15_26 N15_27 VSS rppd w=1u l=1.25u
XR28 N15_27 N15_28 VSS rppd w=1u l=1.25u
XR29 N15_28 N15_29 VSS rppd w=1u l=1.25u
XR30 N15_29 N15_30 VSS rppd w=1u l=1.25u
XR31 N15_30 TAP15 VSS rppd w=1u l=1.25u
XR32 N15_30 TAP15 VSS rppd w=1u l=1.25u
XR33 N15_30 TAP15 VSS rppd w=1u l=1.25u
XR34 N15_30 TAP15 VSS rppd w=1u l=1.25u
XR35 N15_30 TAP15 VSS rppd w=1u l=1.25u
* Tap 15 to tap 14, 5/4 units
XR36 TAP15 N14_1 VSS rppd w=1u l=1.25u
XR37 N14_1 TAP14 VSS rppd w=1u l=1.25u
XR38 N14_1 TAP14 VSS rppd w=1u l=1.25u
XR39 N14_1 TAP14 VSS rppd w=1u l=1.25u
XR40 N14_1 TAP14 VSS rppd w=1u l=1.25u
* Tap 14 to tap 13, 11/8 units
XR41 TAP14 N13_1 VSS rppd w=1u l=1.25u
XR42 N13_1 TAP13 VSS rppd w=1u l=1.25u
XR43 N13_1 TAP13 VSS rppd w=1u l=1.25u
XR44 N13_1 N13_2 VSS rppd w=1u l=1.25u
XR45 N13_2 TAP13 VSS rppd w=1u l=1.25u
XR46 N13_2 TAP13 VSS rppd w=1u l=1.25u
* Tap 13 to tap 12, 3/2 units
XR47 TAP13 N12_1 VSS rppd w=1u l=1.25u
XR48 N12_1 TAP12 VSS rppd w=1u l=1.25u
XR49 N12_1 TAP12 VSS rppd w=1u l=1.25u
* Tap 12 to tap 11, 18/11 units
XR50 TAP12 N11_1 VSS rppd w=1u l=1.25u
XR51 N11_1 TAP11 VSS rppd w=1u l=1.25u
XR52 N11_1 N11_2 VSS rppd w=1u l=1.25u
XR53 N11_2 TAP11 VSS rppd w=1u l=1.25u
XR54 N11_2 N11_3 VSS rppd w=1u l=1.25u
XR55 N11_3 N11_4 VSS rppd w=1u l=1.25u
XR56 N11_4 TAP11 VSS rppd w=1u l=1.25u
* Tap 11 to tap 10, 16/9 units
XR57 TAP11 N10_1 VSS rppd w=1u l=1.25u
XR58 N10_1 TAP10 VSS rppd w=1u l=1.25u
XR59 N10_1 N10_2 VSS rppd w=1u l=1.25u
XR60 N10_2 N10_3 VSS rppd w=1u l=1.25u
XR61 N10_3 N10_4 VSS rppd w=1u l=1.25u
XR62 N10_4 TAP10 VSS rppd w=1u l=1.25u
XR63 N10_4 TAP10 VSS rppd w=1u l=1.25u
* Tap 10 to tap 9, 2 units
XR64 TAP10 N9_1 VSS rppd w=1u l=1.25u
XR65 N9_1 TAP9 VSS rppd w=1u l=1.25u
* Tap 9 to tap 8, 11/5 units
XR66 TAP9 N8_1 VSS rppd w=1u l=1.25u
XR67 N8_1 N8_2 VSS rppd w=1u l=1.25u
XR68 N8_2 TAP8 VSS rppd w=1u l=1.25u
XR69 N8_2 TAP8 VSS rppd w=1u l=1.25u
XR70 N8_2 TAP8 VSS rppd w=1u l=1.25u
XR71 N8_2 TAP8 VSS rppd w=1u l=1.25u
XR72 N8_2 TAP8 VSS rppd w=1u l=1.25u
* Tap 8 to tap 7, 32/13 units
XR73 TAP8 N7_1 VSS rppd w=1u l=1.25u
XR74 N7_1 N7_2 VSS rppd w=1u l=1.25u
XR75 N7_2 TAP7 VSS rppd w=1u l=1.25u
XR76 N7_2 N7_3 VSS rppd w=1u l=1.25u
XR77 N7_3 TAP7 VSS rppd w=1u l=1.25u
XR78 N7_2 N7_4 VSS rppd w=1u l=1.25u
XR79 N7_4 TAP7 VSS rppd w=1u l=1.25u
XR80 N7_4 TAP7 VSS rppd w=1u l=1.25u
* Tap 7 to tap 6, 25/9 units
XR81 TAP7 N6_1 VSS rppd w=1u l=1.25u
XR82 N6_1 N6_2 VSS rppd w=1u l=1.25u
XR83 N6_2 TAP6 VSS rppd w=1u l=1.25u
XR84 N6_2 N6_3 VSS rppd w=1u l=1.25u
XR85 N6_3 N6_4 VSS rppd w=1u l=1.25u
XR86 N6_4 N6_5 VSS rppd w=1u l=1.25u
XR87 N6_5 TAP6 VSS rppd w=1u l=1.25u
XR88 N6_5 TAP6 VSS rppd w=1u l=1.25u
* Tap 6 to tap 5, 19/6 units
XR89 TAP6 N5_1 VSS rppd w=1u l=1.25u
XR90 N5_1 N5_2 VSS rppd w=1u l=1.25u
XR91 N5_2 N5_3 VSS rppd w=1u l=1.25u
XR92 N5_3 TAP5 VSS rppd w=1u l=1.25u
XR93 N5_3 TAP5 VSS rppd w=1u l=1.25u
XR94 N5_3 TAP5 VSS rppd w=1u l=1.25u
XR95 N5_3 TAP5 VSS rppd w=1u l=1.25u
XR96 N5_3 TAP5 VSS rppd w=1u l=1.25u
XR97 N5_3 TAP5 VSS rppd w=1u l=1.25u
* Tap 5 to tap 4, 25/7 units
XR98 TAP5 N4_1 VSS rppd w=1u l=1.25u
XR99 N4_1 N4_2 VSS rppd w=1u l=1.25u
XR100 N4_2 N4_3 VSS rppd w=1u l=1.25u
XR101 N4_3 TAP4 VSS rppd w=1u l=1.25u
XR102 N4_3 N4_4 VSS rppd w=1u l=1.25u
XR103 N4_4 TAP4 VSS rppd w=1u l=1.25u
XR104 N4_4 TAP4 VSS rppd w=1u l=1.25u
XR105 N4_4 TAP4 VSS rppd w=1u l=1.25u
* Tap 4 to tap 3, 25/6 units
XR106 TAP4 N3_1 VSS rppd w=1u l=1.25u
XR107 N3_1 N3_2 VSS rppd w=1u l=1.25u
XR108 N3_2 N3_3 VSS rppd w=1u l=1.25u
XR109 N3_3 N3_4 VSS rppd w=1u l=1.25u
XR110 N3_4 TAP3 VSS rppd w=1u l=1.25u
XR111 N3_4 TAP3 VSS rppd w=1u l=1.25u
XR112 N3_4 TAP3 VSS rppd w=1u l=1.25u
XR113 N3_4 TAP3 VSS rppd w=1u l=1.25u
XR114 N3_4 TAP3 VSS rppd w=1u l=1.25u
XR115 N3_4 TAP3 VSS rppd w=1u l=1.25u
* Tap 3 to tap 2, 29/6 units
XR116 TAP3 N2_1 VSS rppd w=1u l=1.25u
XR117 N2_1 N2_2 VSS rppd w=1u l=1.25u
XR118 N2_2 N2_3 VSS rppd w=1u l=1.25u
XR119 N2_3 N2_4 VSS rppd w=1u l=1.25u
XR120 N2_4 N2_5 VSS rppd w=1u l=1.25u
XR121 N2_4 N2_5 VSS rppd w=1u l=1.25u
XR122 N2_5 TAP2 VSS rppd w=1u l=1.25u
XR123 N2_5 TAP2 VSS rppd w=1u l=1.25u
XR124 N2_5 TAP2 VSS rppd w=1u l=1.25u
* Tap 2 to tap 1, 63/11 units
XR125 TAP2 N1_1 VSS rppd w=1u l=1.25u
XR126 N1_1 N1_2 VSS rppd w=1u l=1.25u
XR127 N1_2 N1_3 VSS rppd w=1u l=1.25u
XR128 N1_3 N1_4 VSS rppd w=1u l=1.25u
XR129 N1_4 N1_5 VSS rppd w=1u l=1.25u
XR130 N1_5 TAP1 VSS rppd w=1u l=1.25u
XR131 N1_5 N1_6 VSS rppd w=1u l=1.25u
XR132 N1_6 N1_7 VSS rppd w=1u l=1.25u
XR133 N1_7 TAP1 VSS rppd w=1u l=1.25u
XR134 N1_7 N1_8 VSS rppd w=1u l=1.25u
XR135 N1_8 TAP1 VSS rppd w=1u l=1.25u
* Tap 1 to tap 0, 48/7 units
XR136 TAP1 N0_1 VSS rppd w=1u l=1.25u
XR137 N0_1 N0_2 VSS rppd w=1u l=1.25u
XR138 N0_2 N0_3 VSS rppd w=1u l=1.25u
XR139 N0_3 N0_4 VSS rppd w=1u l=1.25u
XR140 N0_4 N0_5 VSS rppd w=1u l=1.25u
XR141 N0_5 N0_6 VSS rppd w=1u l=1.25u
XR142 N0_6 N0_7 VSS rppd w=1u l=1.25u
XR143 N0_7 TAP0 VSS rppd w=1u l=1.25u
XR144 N0_6 N0_8 VSS rppd w=1u l=1.25u
XR145 N0_8 TAP0 VSS rppd w=1u l=1.25u
XR146 N0_8 TAP0 VSS rppd w=1u l=1.25u
* Top segment, 151/2 units
XR147 TAP0 NTOP_1 VSS rppd w=1u l=1.25u
XR148 NTOP_1 NTOP_2 VSS rppd w=1u l=1.25u
XR149 NTOP_2 NTOP_3 VSS rppd w=1u l=1.25u
XR150 NTOP_3 NTOP_4 VSS rppd w=1u l=1.25u
XR151 NTOP_4 NTOP_5 VSS rppd w=1u l=1.25u
XR152 NTOP_5 NTOP_6 VSS rppd w=1u l=1.25u
XR153 NTOP_6 NTOP_7 VSS rppd w=1u l=1.25u
XR154 NTOP_7 NTOP_8 VSS rppd w=1u l=1.25u
XR155 NTOP_8 NTOP_9 VSS rppd w=1u l=1.25u
XR156 NTOP_9 NTOP_10 VSS rppd w=1u l=1.25u
XR157 NTOP_10 NTOP_11 VSS rppd w=1u l=1.25u
XR158 NTOP_11 NTOP_12 VSS rppd w=1u l=1.25u
XR159 NTOP_12 NTOP_13 VSS rppd w=1u l=1.25u
XR160 NTOP_13 NTOP_14 VSS rppd w=1u l=1.25u
XR161 NTOP_14 NTOP_15 VSS rppd w=1u l=1.25u
XR162 NTOP_15 NTOP_16 VSS rppd w=1u l=1.25u
XR163 NTOP_16 NTOP_17 VSS rppd w=1u l=1.25u
XR164 NTOP_17 NTOP_18 VSS rppd w=1u l=1.25u
XR165 NTOP_18 NTOP_19 VSS rppd w=1u l=1.25u
XR166 NTOP_19 NTOP_20 VSS rppd w=1u l=1.25u
XR167 NTOP_20 NTOP_21 VSS rppd w=1u l=1.25u
XR168 NTOP_21 NTOP_22 VSS rppd w=1u l=1.25u
XR169 NTOP_22 NTOP_23 VSS rppd w=1u l=1.25u
XR170 NTOP_23 NTOP_24 VSS rppd w=1u l=1.25u
XR171 NTOP_24 NTOP_25 VSS rppd w=1u l=1.25u
XR172 NTOP_25 NTOP_26 VSS rppd w=1u l=1.25u
XR173 NTOP_26 NTOP_27 VSS rppd w=1u l=1.25u
XR174 NTOP_27 NTOP_28 VSS rppd w=1u l=1.25u
XR175 NTOP_28 NTOP_29 VSS rppd w=1u l=1.25u
XR176 NTOP_29 NTOP_30 VSS rppd w=1u l=1.25u
XR177 NTOP_30 NTOP_31 VSS rppd w=1u l=1.25u
XR178 NTOP_31 NTOP_32 VSS rppd w=1u l=1.25u
XR179 NTOP_32 NTOP_33 VSS rppd w=1u l=1.25u
XR180 NTOP_33 NTOP_34 VSS rppd w=1u l=1.25u
XR181 NTOP_34 NTOP_35 VSS rppd w=1u l=1.25u
XR182 NTOP_35 NTOP_36 VSS rppd w=1u l=1.25u
XR183 NTOP_36 NTOP_37 VSS rppd w=1u l=1.25u
XR184 NTOP_37 NTOP_38 VSS rppd w=1u l=1.25u
XR185 NTOP_38 NTOP_39 VSS rppd w=1u l=1.25u
XR186 NTOP_39 NTOP_40 VSS rppd w=1u l=1.25u
XR187 NTOP_40 NTOP_41 VSS rppd w=1u l=1.25u
XR188 NTOP_41 NTOP_42 VSS rppd w=1u l=1.25u
XR189 NTOP_42 NTOP_43 VSS rppd w=1u l=1.25u
XR190 NTOP_43 NTOP_44 VSS rppd w=1u l=1.25u
XR191 NTOP_44 NTOP_45 VSS rppd w=1u l=1.25u
XR192 NTOP_45 NTOP_46 VSS rppd w=1u l=1.25u
XR193 NTOP_46 NTOP_47 VSS rppd w=1u l=1.25u
XR194 NTOP_47 NTOP_48 VSS rppd w=1u l=1.25u
XR195 NTOP_48 NTOP_49 VSS rppd w=1u l=1.25u
XR196 NTOP_49 NTOP_50 VSS rppd w=1u l=1.25u
XR197 NTOP_50 NTOP_51 VSS rppd w=1u l=1.25u
XR198 NTOP_51 NTOP_52 VSS rppd w=1u l=1.25u
XR199 NTOP_52 NTOP_53 VSS rppd w=1u l=1.25u
XR200 NTOP_53 NTOP_54 VSS rppd w=1u l=1.25u
XR201 NTOP_54 NTOP_55 VSS rppd w=1u l=1.25u
XR202 NTOP_55 NTOP_56 VSS rppd w=1u l=1.25u
XR203 NTOP_56 NTOP_57 VSS rppd w=1u l=1.25u
XR204 NTOP_57 NTOP_58 VSS rppd w=1u l=1.25u
XR205 NTOP_58 NTOP_59 VSS rppd w=1u l=1.25u
XR206 NTOP_59 NTOP_60 VSS rppd w=1u l=1.25u
XR207 NTOP_60 NTOP_61 VSS rppd w=1u l=1.25u
XR208 NTOP_61 NTOP_62 VSS rppd w=1u l=1.25u
XR209 NTOP_62 NTOP_63 VSS rppd w=1u l=1.25u
XR210 NTOP_63 NTOP_64 VSS rppd w=1u l=1.25u
XR211 NTOP_64 NTOP_65 VSS rppd w=1u l=1.25u
XR212 NTOP_65 NTOP_66 VSS rppd w=1u l=1.25u
XR213 NTOP_66 NTOP_67 VSS rppd w=1u l=1.25u
XR214 NTOP_67 NTOP_68 VSS rppd w=1u l=1.25u
XR215 NTOP_68 NTOP_69 VSS rppd w=1u l=1.25u
XR216 NTOP_69 NTOP_70 VSS rppd w=1u l=1.25u
XR217 NTOP_70 NTOP_71 VSS rppd w=1u l=1.25u
XR218 NTOP_71 NTOP_72 VSS rppd w=1u l=1.25u
XR219 NTOP_72 NTOP_73 VSS rppd w=1u l=1.25u
XR220 NTOP_73 NTOP_74 VSS rppd w=1u l=1.25u
XR221 NTOP_74 NTOP_75 VSS rppd w=1u l=1.25u
XR222 NTOP_75 SENSE VSS rppd w=1u l=1.25u
XR223 NTOP_75 SENSE VSS rppd w=1u l=1.25u

* Tap switches carry no DC current. Each one (w=6u l=0.45u) stays under 350 Ohm with the gate at
* VIN33 3.0 V and the tap at 0.5 V, on fast devices at 85 C where the path is highest, so the four
* in series stay 30 % under the 2 kOhm budget. The tree puts 0.2 to 0.3 pF of its own on FB.

* Select taps by S0
XM00A TAP0 S0B A0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM00B TAP1 S0 A0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM01A TAP2 S0B A1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM01B TAP3 S0 A1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM02A TAP4 S0B A2 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM02B TAP5 S0 A2 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM03A TAP6 S0B A3 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM03B TAP7 S0 A3 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM04A TAP8 S0B A4 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM04B TAP9 S0 A4 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM05A TAP10 S0B A5 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM05B TAP11 S0 A5 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM06A TAP12 S0B A6 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM06B TAP13 S0 A6 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM07A TAP14 S0B A7 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM07B TAP15 S0 A7 VSS sg13_hv_nmos w=6u l=0.45u ng=2

* Select pairs by S1
XM10A A0 S1B B0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM10B A1 S1 B0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM11A A2 S1B B1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM11B A3 S1 B1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM12A A4 S1B B2 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM12B A5 S1 B2 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM13A A6 S1B B3 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM13B A7 S1 B3 VSS sg13_hv_nmos w=6u l=0.45u ng=2

* Select quads by S2
XM20A B0 S2B C0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM20B B1 S2 C0 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM21A B2 S2B C1 VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM21B B3 S2 C1 VSS sg13_hv_nmos w=6u l=0.45u ng=2

* Select halves by S3
XM30A C0 S3B FB VSS sg13_hv_nmos w=6u l=0.45u ng=2
XM30B C1 S3 FB VSS sg13_hv_nmos w=6u l=0.45u ng=2

* Hold the tree nodes on a DC path
* With valid selects every tree node reaches a tap, but with VIN33 absent all switches are off and
* the nodes float. A high-value resistor from each node to a tap of its own branch keeps it defined.
* Its bleed through the selected path raises or lowers the tap, so the value grows with the voltage
* a branch spans, and the upper nodes go to a tap near the middle of their branch.
* 11 MOhm between neighbouring taps
XRK0 A0 TAP0 VSS rhigh w=0.5u l=338u b=9
XRK1 A1 TAP2 VSS rhigh w=0.5u l=338u b=9
XRK2 A2 TAP4 VSS rhigh w=0.5u l=338u b=9
XRK3 A3 TAP6 VSS rhigh w=0.5u l=338u b=9
XRK4 A4 TAP8 VSS rhigh w=0.5u l=338u b=9
XRK5 A5 TAP10 VSS rhigh w=0.5u l=338u b=9
XRK6 A6 TAP12 VSS rhigh w=0.5u l=338u b=9
XRK7 A7 TAP14 VSS rhigh w=0.5u l=338u b=9
* 22 MOhm across four taps
XRK8 B0 TAP2 VSS rhigh w=0.5u l=338u b=19
XRK9 B1 TAP6 VSS rhigh w=0.5u l=338u b=19
XRK10 B2 TAP10 VSS rhigh w=0.5u l=338u b=19
XRK11 B3 TAP14 VSS rhigh w=0.5u l=338u b=19
* 55 MOhm across eight taps
XRK12 C0 TAP3 VSS rhigh w=0.5u l=338u b=49
XRK13 C1 TAP11 VSS rhigh w=0.5u l=338u b=49
.ends fb_string
