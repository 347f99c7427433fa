# Round figures near the tt fit, written by hand for the model and logic tests (not made by make fit).
# Bands are 0.87 % apart, the varactor gives 218 MHz/V at vdd/2 and +-7.3 % at the ends of the tune
# window, and the oscillator falls 0.01 %/C. The pump is 50 uA at code 5 and 27 C, and its current
# times the filter resistor moves 1.97 times over temperature.
corner = "tt"
oscillator_view = "schematic"
vdd_v = 1.8
temp_c = 27.0

[oscillator]
temps_c = [-40.0, 27.0, 125.0]
vtune_v = [0.35, 0.625, 0.9, 1.175, 1.45]
bands = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31]
output_hz = [
  # -40 C
  [
    [1257.3e6, 1293.9e6, 1354.9e6, 1416.0e6, 1452.5e6],
    [1246.4e6, 1282.7e6, 1343.2e6, 1403.7e6, 1440.0e6],
    [1235.6e6, 1271.6e6, 1331.6e6, 1391.5e6, 1427.5e6],
    [1224.9e6, 1260.6e6, 1320.0e6, 1379.5e6, 1415.1e6],
    [1214.3e6, 1249.6e6, 1308.6e6, 1367.5e6, 1402.9e6],
    [1203.8e6, 1238.8e6, 1297.3e6, 1355.7e6, 1390.7e6],
    [1193.4e6, 1228.1e6, 1286.0e6, 1344.0e6, 1378.7e6],
    [1183.0e6, 1217.5e6, 1274.9e6, 1332.3e6, 1366.7e6],
    [1172.8e6, 1206.9e6, 1263.8e6, 1320.8e6, 1354.9e6],
    [1162.6e6, 1196.5e6, 1252.9e6, 1309.3e6, 1343.2e6],
    [1152.6e6, 1186.1e6, 1242.0e6, 1298.0e6, 1331.5e6],
    [1142.6e6, 1175.8e6, 1231.3e6, 1286.8e6, 1320.0e6],
    [1132.7e6, 1165.6e6, 1220.6e6, 1275.6e6, 1308.6e6],
    [1122.9e6, 1155.5e6, 1210.1e6, 1264.6e6, 1297.2e6],
    [1113.1e6, 1145.5e6, 1199.6e6, 1253.6e6, 1286.0e6],
    [1103.5e6, 1135.6e6, 1189.2e6, 1242.8e6, 1274.9e6],
    [1093.9e6, 1125.8e6, 1178.9e6, 1232.0e6, 1263.8e6],
    [1084.5e6, 1116.0e6, 1168.7e6, 1221.3e6, 1252.9e6],
    [1075.1e6, 1106.4e6, 1158.5e6, 1210.7e6, 1242.0e6],
    [1065.8e6, 1096.8e6, 1148.5e6, 1200.3e6, 1231.3e6],
    [1056.5e6, 1087.3e6, 1138.6e6, 1189.9e6, 1220.6e6],
    [1047.4e6, 1077.9e6, 1128.7e6, 1179.6e6, 1210.0e6],
    [1038.3e6, 1068.5e6, 1118.9e6, 1169.3e6, 1199.5e6],
    [1029.3e6, 1059.3e6, 1109.2e6, 1159.2e6, 1189.2e6],
    [1020.4e6, 1050.1e6, 1099.6e6, 1149.2e6, 1178.9e6],
    [1011.6e6, 1041.0e6, 1090.1e6, 1139.2e6, 1168.6e6],
    [1002.8e6, 1032.0e6, 1080.7e6, 1129.3e6, 1158.5e6],
    [994.1e6, 1023.0e6, 1071.3e6, 1119.6e6, 1148.5e6],
    [985.5e6, 1014.2e6, 1062.0e6, 1109.9e6, 1138.5e6],
    [977.0e6, 1005.4e6, 1052.8e6, 1100.3e6, 1128.7e6],
    [968.5e6, 996.7e6, 1043.7e6, 1090.7e6, 1118.9e6],
    [960.1e6, 988.1e6, 1034.7e6, 1081.3e6, 1109.2e6],
  ],
  # 27 C
  [
    [1248.9e6, 1285.3e6, 1345.9e6, 1406.5e6, 1442.9e6],
    [1238.1e6, 1274.1e6, 1334.3e6, 1394.4e6, 1430.4e6],
    [1227.4e6, 1263.1e6, 1322.7e6, 1382.3e6, 1418.0e6],
    [1216.8e6, 1252.2e6, 1311.2e6, 1370.3e6, 1405.7e6],
    [1206.2e6, 1241.3e6, 1299.9e6, 1358.4e6, 1393.5e6],
    [1195.8e6, 1230.6e6, 1288.6e6, 1346.7e6, 1381.5e6],
    [1185.4e6, 1219.9e6, 1277.5e6, 1335.0e6, 1369.5e6],
    [1175.2e6, 1209.4e6, 1266.4e6, 1323.4e6, 1357.6e6],
    [1165.0e6, 1198.9e6, 1255.4e6, 1312.0e6, 1345.9e6],
    [1154.9e6, 1188.5e6, 1244.6e6, 1300.6e6, 1334.2e6],
    [1144.9e6, 1178.2e6, 1233.8e6, 1289.4e6, 1322.7e6],
    [1135.0e6, 1168.0e6, 1223.1e6, 1278.2e6, 1311.2e6],
    [1125.1e6, 1157.9e6, 1212.5e6, 1267.1e6, 1299.9e6],
    [1115.4e6, 1147.9e6, 1202.0e6, 1256.1e6, 1288.6e6],
    [1105.7e6, 1137.9e6, 1191.6e6, 1245.3e6, 1277.4e6],
    [1096.2e6, 1128.1e6, 1181.3e6, 1234.5e6, 1266.4e6],
    [1086.7e6, 1118.3e6, 1171.0e6, 1223.8e6, 1255.4e6],
    [1077.3e6, 1108.6e6, 1160.9e6, 1213.2e6, 1244.5e6],
    [1067.9e6, 1099.0e6, 1150.8e6, 1202.7e6, 1233.8e6],
    [1058.7e6, 1089.5e6, 1140.9e6, 1192.3e6, 1223.1e6],
    [1049.5e6, 1080.0e6, 1131.0e6, 1181.9e6, 1212.5e6],
    [1040.4e6, 1070.7e6, 1121.2e6, 1171.7e6, 1202.0e6],
    [1031.4e6, 1061.4e6, 1111.5e6, 1161.6e6, 1191.6e6],
    [1022.5e6, 1052.2e6, 1101.9e6, 1151.5e6, 1181.2e6],
    [1013.6e6, 1043.1e6, 1092.3e6, 1141.5e6, 1171.0e6],
    [1004.8e6, 1034.1e6, 1082.9e6, 1131.6e6, 1160.9e6],
    [996.1e6, 1025.1e6, 1073.5e6, 1121.8e6, 1150.8e6],
    [987.5e6, 1016.2e6, 1064.2e6, 1112.1e6, 1140.8e6],
    [979.0e6, 1007.4e6, 1055.0e6, 1102.5e6, 1131.0e6],
    [970.5e6, 998.7e6, 1045.8e6, 1092.9e6, 1121.2e6],
    [962.1e6, 990.1e6, 1036.8e6, 1083.5e6, 1111.5e6],
    [953.7e6, 981.5e6, 1027.8e6, 1074.1e6, 1101.8e6],
  ],
  # 125 C
  [
    [1236.7e6, 1272.7e6, 1332.7e6, 1392.8e6, 1428.7e6],
    [1226.0e6, 1261.7e6, 1321.2e6, 1380.7e6, 1416.4e6],
    [1215.4e6, 1250.7e6, 1309.7e6, 1368.7e6, 1404.1e6],
    [1204.8e6, 1239.9e6, 1298.4e6, 1356.9e6, 1391.9e6],
    [1194.4e6, 1229.2e6, 1287.1e6, 1345.1e6, 1379.9e6],
    [1184.1e6, 1218.5e6, 1276.0e6, 1333.5e6, 1367.9e6],
    [1173.8e6, 1208.0e6, 1264.9e6, 1321.9e6, 1356.1e6],
    [1163.6e6, 1197.5e6, 1254.0e6, 1310.5e6, 1344.3e6],
    [1153.6e6, 1187.1e6, 1243.1e6, 1299.1e6, 1332.7e6],
    [1143.6e6, 1176.8e6, 1232.4e6, 1287.9e6, 1321.1e6],
    [1133.7e6, 1166.7e6, 1221.7e6, 1276.7e6, 1309.7e6],
    [1123.9e6, 1156.6e6, 1211.1e6, 1265.7e6, 1298.4e6],
    [1114.1e6, 1146.5e6, 1200.6e6, 1254.7e6, 1287.1e6],
    [1104.5e6, 1136.6e6, 1190.2e6, 1243.8e6, 1276.0e6],
    [1094.9e6, 1126.8e6, 1179.9e6, 1233.1e6, 1264.9e6],
    [1085.4e6, 1117.0e6, 1169.7e6, 1222.4e6, 1254.0e6],
    [1076.0e6, 1107.3e6, 1159.6e6, 1211.8e6, 1243.1e6],
    [1066.7e6, 1097.7e6, 1149.5e6, 1201.3e6, 1232.3e6],
    [1057.5e6, 1088.2e6, 1139.6e6, 1190.9e6, 1221.7e6],
    [1048.3e6, 1078.8e6, 1129.7e6, 1180.6e6, 1211.1e6],
    [1039.2e6, 1069.5e6, 1119.9e6, 1170.4e6, 1200.6e6],
    [1030.2e6, 1060.2e6, 1110.2e6, 1160.2e6, 1190.2e6],
    [1021.3e6, 1051.0e6, 1100.6e6, 1150.2e6, 1179.9e6],
    [1012.5e6, 1041.9e6, 1091.1e6, 1140.2e6, 1169.7e6],
    [1003.7e6, 1032.9e6, 1081.6e6, 1130.3e6, 1159.5e6],
    [995.0e6, 1023.9e6, 1072.2e6, 1120.5e6, 1149.5e6],
    [986.4e6, 1015.1e6, 1063.0e6, 1110.8e6, 1139.5e6],
    [977.8e6, 1006.3e6, 1053.7e6, 1101.2e6, 1129.7e6],
    [969.4e6, 997.6e6, 1044.6e6, 1091.7e6, 1119.9e6],
    [961.0e6, 988.9e6, 1035.6e6, 1082.2e6, 1110.2e6],
    [952.6e6, 980.4e6, 1026.6e6, 1072.9e6, 1100.6e6],
    [944.4e6, 971.9e6, 1017.7e6, 1063.6e6, 1091.0e6],
  ],
]
start_s = 1.2e-7

[dividers]
mmd_delay_s = 2.0e-10

[pump]
temps_c = [-40.0, 27.0, 125.0]
up_a = [
  [18.0e-6, 21.6e-6, 25.2e-6, 28.8e-6, 32.4e-6, 36.0e-6, 39.6e-6, 43.2e-6, 46.8e-6, 50.4e-6, 54.0e-6, 57.6e-6, 61.2e-6, 64.8e-6, 68.4e-6, 72.0e-6],
  [25.0e-6, 30.0e-6, 35.0e-6, 40.0e-6, 45.0e-6, 50.0e-6, 55.0e-6, 60.0e-6, 65.0e-6, 70.0e-6, 75.0e-6, 80.0e-6, 85.0e-6, 90.0e-6, 95.0e-6, 100.0e-6],
  [35.5e-6, 42.6e-6, 49.7e-6, 56.8e-6, 63.9e-6, 71.0e-6, 78.1e-6, 85.2e-6, 92.3e-6, 99.4e-6, 106.5e-6, 113.6e-6, 120.7e-6, 127.8e-6, 134.9e-6, 142.0e-6],
]
down_a = [
  [17.82e-6, 21.38e-6, 24.95e-6, 28.51e-6, 32.08e-6, 35.64e-6, 39.20e-6, 42.77e-6, 46.33e-6, 49.90e-6, 53.46e-6, 57.02e-6, 60.59e-6, 64.15e-6, 67.72e-6, 71.28e-6],
  [24.75e-6, 29.70e-6, 34.65e-6, 39.60e-6, 44.55e-6, 49.50e-6, 54.45e-6, 59.40e-6, 64.35e-6, 69.30e-6, 74.25e-6, 79.20e-6, 84.15e-6, 89.10e-6, 94.05e-6, 99.00e-6],
  [35.15e-6, 42.17e-6, 49.20e-6, 56.23e-6, 63.26e-6, 70.29e-6, 77.32e-6, 84.35e-6, 91.38e-6, 98.41e-6, 105.44e-6, 112.46e-6, 119.49e-6, 126.52e-6, 133.55e-6, 140.58e-6],
]
reset_s = 2.5e-10
balance_s = 3.0e-12
leakage_a = 1.0e-9
enable_s = 2.0e-8

[filter]
r_ohm = 9000.0
c1_f = 7.4e-11
c2_f = 5.0e-13
tune_r_ohm = 2300.0
tune_c_f = 2.35e-12

[dtc]
# 4.72 ps a code with a 1 ps bow
temps_c = [27.0]
delay_s = [[
  0.00e-12, 4.73e-12, 9.46e-12, 14.20e-12, 18.93e-12, 23.66e-12, 28.39e-12, 33.13e-12,
  37.86e-12, 42.59e-12, 47.32e-12, 52.06e-12, 56.79e-12, 61.52e-12, 66.25e-12, 70.98e-12,
  75.72e-12, 80.45e-12, 85.18e-12, 89.91e-12, 94.64e-12, 99.38e-12, 104.11e-12, 108.84e-12,
  113.57e-12, 118.30e-12, 123.03e-12, 127.77e-12, 132.50e-12, 137.23e-12, 141.96e-12, 146.69e-12,
  151.42e-12, 156.16e-12, 160.89e-12, 165.62e-12, 170.35e-12, 175.08e-12, 179.81e-12, 184.54e-12,
  189.27e-12, 194.00e-12, 198.73e-12, 203.47e-12, 208.20e-12, 212.93e-12, 217.66e-12, 222.39e-12,
  227.12e-12, 231.85e-12, 236.58e-12, 241.31e-12, 246.04e-12, 250.77e-12, 255.50e-12, 260.23e-12,
  264.96e-12, 269.69e-12, 274.42e-12, 279.14e-12, 283.87e-12, 288.60e-12, 293.33e-12, 298.06e-12,
  302.79e-12, 307.52e-12, 312.25e-12, 316.97e-12, 321.70e-12, 326.43e-12, 331.16e-12, 335.89e-12,
  340.62e-12, 345.34e-12, 350.07e-12, 354.80e-12, 359.53e-12, 364.25e-12, 368.98e-12, 373.71e-12,
  378.43e-12, 383.16e-12, 387.89e-12, 392.61e-12, 397.34e-12, 402.07e-12, 406.79e-12, 411.52e-12,
  416.24e-12, 420.97e-12, 425.70e-12, 430.42e-12, 435.15e-12, 439.87e-12, 444.60e-12, 449.32e-12,
  454.05e-12, 458.77e-12, 463.49e-12, 468.22e-12, 472.94e-12, 477.67e-12, 482.39e-12, 487.11e-12,
  491.84e-12, 496.56e-12, 501.29e-12, 506.01e-12, 510.73e-12, 515.45e-12, 520.18e-12, 524.90e-12,
  529.62e-12, 534.34e-12, 539.07e-12, 543.79e-12, 548.51e-12, 553.23e-12, 557.95e-12, 562.67e-12,
  567.40e-12, 572.12e-12, 576.84e-12, 581.56e-12, 586.28e-12, 591.00e-12, 595.72e-12, 600.44e-12,
  605.16e-12, 609.88e-12, 614.60e-12, 619.32e-12, 624.04e-12, 628.76e-12, 633.48e-12, 638.20e-12,
  642.91e-12, 647.63e-12, 652.35e-12, 657.07e-12, 661.79e-12, 666.51e-12, 671.22e-12, 675.94e-12,
  680.66e-12, 685.38e-12, 690.09e-12, 694.81e-12, 699.53e-12, 704.25e-12, 708.96e-12, 713.68e-12,
  718.39e-12, 723.11e-12, 727.83e-12, 732.54e-12, 737.26e-12, 741.97e-12, 746.69e-12, 751.41e-12,
  756.12e-12, 760.84e-12, 765.55e-12, 770.27e-12, 774.98e-12, 779.70e-12, 784.41e-12, 789.12e-12,
  793.84e-12, 798.55e-12, 803.27e-12, 807.98e-12, 812.69e-12, 817.41e-12, 822.12e-12, 826.83e-12,
  831.55e-12, 836.26e-12, 840.97e-12, 845.69e-12, 850.40e-12, 855.11e-12, 859.82e-12, 864.54e-12,
  869.25e-12, 873.96e-12, 878.67e-12, 883.38e-12, 888.09e-12, 892.81e-12, 897.52e-12, 902.23e-12,
  906.94e-12, 911.65e-12, 916.36e-12, 921.07e-12, 925.78e-12, 930.50e-12, 935.21e-12, 939.92e-12,
  944.63e-12, 949.34e-12, 954.05e-12, 958.76e-12, 963.47e-12, 968.18e-12, 972.89e-12, 977.60e-12,
  982.31e-12, 987.02e-12, 991.73e-12, 996.44e-12, 1001.15e-12, 1005.85e-12, 1010.56e-12, 1015.27e-12,
  1019.98e-12, 1024.69e-12, 1029.40e-12, 1034.11e-12, 1038.82e-12, 1043.53e-12, 1048.24e-12, 1052.94e-12,
  1057.65e-12, 1062.36e-12, 1067.07e-12, 1071.78e-12, 1076.49e-12, 1081.19e-12, 1085.90e-12, 1090.61e-12,
  1095.32e-12, 1100.03e-12, 1104.74e-12, 1109.44e-12, 1114.15e-12, 1118.86e-12, 1123.57e-12, 1128.28e-12,
  1132.98e-12, 1137.69e-12, 1142.40e-12, 1147.11e-12, 1151.82e-12, 1156.52e-12, 1161.23e-12, 1165.94e-12,
  1170.65e-12, 1175.35e-12, 1180.06e-12, 1184.77e-12, 1189.48e-12, 1194.18e-12, 1198.89e-12, 1203.60e-12,
]]

[sampler]
trim_s = [0.0e-12, 2.0e-12, 4.0e-12, 6.0e-12, 8.0e-12, 10.0e-12, 12.0e-12, 14.0e-12, 16.0e-12, 18.0e-12, 20.0e-12, 22.0e-12, 24.0e-12, 26.0e-12, 28.0e-12, 30.0e-12, 32.0e-12, 34.0e-12, 36.0e-12, 38.0e-12, 40.0e-12, 42.0e-12, 44.0e-12, 46.0e-12, 48.0e-12, 50.0e-12, 52.0e-12, 54.0e-12, 56.0e-12, 58.0e-12, 60.0e-12, 62.0e-12]
offset_s = 30.0e-12

[sense]
temps_c = [-40.0, 27.0, 125.0]
threshold_code = [9, 6, 3]

[lockdet]
window_s = 1.0e-9

[noise]
# Estimates of the right order for the tt blocks, not fitted
oscillator_offsets_hz = [1e4, 1e5, 1e6, 1e7, 5e7]
oscillator_dbc_hz = [-60.0, -88.0, -114.0, -134.0, -148.0]
pump_a2_hz = 1.0e-23
pump_on_s = 3.0e-10
dtc_s = 2.0e-13
sampler_s = 1.0e-13
dividers_s = 1.0e-13
reference_dbc_hz = -150.0
channel_offsets_hz = [1e4, 1e5, 1e6, 1e7, 5e7]
channel_v2_hz = [7.0e-15, 8.0e-17, 8.0e-19, 1.0e-20, 2.0e-21]
channel_gain_hz_v = -3.0e8
supply_gain_hz_v = -1.4e8
