/* written by python3 -m lullcarry.characterise */
library (lull_sc__ss_000C_0v55) {
  comment : "The grids are scaled from the fanout-4 delay (433 ns) and the input capacitance (0.929 fF) of the inverter in benches/characterise/grid.sp.in, which has the library's devices and sizes, because lull_sc__inv_1 is not drawn yet. The input slews reach 1.1 times the output slew of sky130_fd_sc_hd__dfrtp_1 driving 20 fF (5.65e+04 ns).";
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 0.0;
  nom_voltage : 0.55;
  voltage_map (VPWR, 0.55);
  voltage_map (VPB, 0.55);
  voltage_map (VGND, 0.0);
  voltage_map (VNB, 0.0);
  default_operating_conditions : ss_000C_0v55;
  default_max_transition : 62200.0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  operating_conditions (ss_000C_0v55) {
    process : 1.0;
    temperature : 0.0;
    voltage : 0.55;
  }
  lu_table_template (delay_template_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "108, 385, 1370, 4900, 17500, 62200" \
    );
    index_2 ( \
      "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
    );
  }
  power_lut_template (energy_template_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "108, 385, 1370, 4900, 17500, 62200" \
    );
    index_2 ( \
      "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
    );
  }
  cell (lull_sc__majinv_1) {
    area : 10.0096;
    cell_leakage_power : 1.40131e-05;
    leakage_power () {
      when : "!A&!B&!CIN";
      value : 3.607742e-06;
    }
    leakage_power () {
      when : "!A&!B&CIN";
      value : 8.88778e-06;
    }
    leakage_power () {
      when : "!A&B&!CIN";
      value : 8.157656e-06;
    }
    leakage_power () {
      when : "!A&B&CIN";
      value : 2.353771e-05;
    }
    leakage_power () {
      when : "A&!B&!CIN";
      value : 8.198444e-06;
    }
    leakage_power () {
      when : "A&!B&CIN";
      value : 2.278028e-05;
    }
    leakage_power () {
      when : "A&B&!CIN";
      value : 2.573864e-05;
    }
    leakage_power () {
      when : "A&B&CIN";
      value : 1.119658e-05;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      related_bias_pin : VNB;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002105653;
      rise_capacitance : 0.002130939;
      fall_capacitance : 0.002080367;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002641543;
      rise_capacitance : 0.002659357;
      fall_capacitance : 0.002623729;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.001293643;
      rise_capacitance : 0.001293263;
      fall_capacitance : 0.001294023;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (COUT_N) {
      direction : output;
      function : "!((A&B) | (CIN&(A|B)))";
      max_capacitance : 0.0297;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "619.238, 710.661, 916.5, 1384.458, 2445.012, 4892.726", \
            "791.5341, 883.1991, 1089.383, 1558.974, 2621.466, 5069.7", \
            "1406.671, 1498.346, 1704.665, 2174.3, 3238.278, 5682.263", \
            "3355.504, 3504.04, 3785.294, 4289.088, 5358.832, 7806.342", \
            "7677.69, 8147.43, 9016.27, 10440.64, 12477.51, 15312.67", \
            "14736.21, 16117.93, 18691.37, 22980.78, 29187.6, 37236.85" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "389.1043, 503.1923, 761.6644, 1353.673, 2701.571, 5856.257", \
            "389.0659, 503.185, 761.556, 1353.726, 2701.6, 5856.19", \
            "389.044, 503.065, 761.519, 1353.717, 2701.707, 5808.443", \
            "708.324, 806.694, 992.105, 1452.025, 2703.471, 5808.617", \
            "2378.37, 2630.89, 3045.72, 3628.34, 4400.58, 6369.9", \
            "8424.63, 9128.62, 10289.81, 11878.25, 13670.41, 15366.05" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "185.3379, 204.2421, 246.901, 344.1152, 564.3647, 1072.672", \
            "384.7946, 403.7744, 446.5707, 544.0583, 765.5381, 1274.748", \
            "1063.603, 1089.463, 1138.93, 1237.149, 1459.151, 1969.291", \
            "3029.734, 3113.695, 3267.416, 3520.144, 3882.603, 4422.645", \
            "8170.57, 8463.77, 9002.36, 9869.12, 11063.79, 12546.48", \
            "19904.64, 20943.1, 22836.39, 25876.26, 30031.7, 35077.76" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "79.4598, 103.8138, 159.0277, 285.9656, 575.5891, 1243.953", \
            "79.4653, 103.8363, 159.0362, 285.983, 575.6056, 1243.978", \
            "118.062, 137.083, 179.99, 290.972, 575.589, 1244.026", \
            "387.673, 437.528, 520.695, 637.235, 797.681, 1294.34", \
            "1435.65, 1594.36, 1845.71, 2166.69, 2499.03, 2844.96", \
            "5518.57, 5996.46, 6769.88, 7736.92, 8681.52, 9462.07" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "607.6778, 703.3476, 916.247, 1394.094, 2465.978, 4917.311", \
            "751.2111, 847.3231, 1061.657, 1542.901, 2619.482, 5075.637", \
            "1307.804, 1395.785, 1606.028, 2086.912, 3165.407, 5625.927", \
            "3146.311, 3320.863, 3637.834, 4169.074, 5227.292, 7663.892", \
            "6915.51, 7488.06, 8505.15, 10094.06, 12265.27, 15167.38", \
            "13097.55, 14415.78, 16879.49, 21754.34, 28491.22, 36861.38" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "415.55, 531.3829, 792.6561, 1388.87, 2742.366, 5856.317", \
            "415.5542, 531.3625, 792.602, 1388.888, 2742.341, 5856.239", \
            "348.36, 461.56, 792.56, 1388.911, 2742.399, 5856.204", \
            "754.489, 855.657, 1039.12, 1461.728, 2676.718, 5777.068", \
            "2549.92, 2813.95, 3232.17, 3795.42, 4527.25, 6397.51", \
            "8767.87, 9566.26, 10882.75, 11967.98, 13741.38, 15601.7" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "188.9603, 207.442, 249.1453, 344.6872, 562.5594, 1067.952", \
            "386.8715, 405.5633, 447.7207, 543.9285, 763.3881, 1269.946", \
            "1062.329, 1088.464, 1138.249, 1235.824, 1456.261, 1964.154", \
            "3000.74, 3088.449, 3248.91, 3508.03, 3875.7, 4416.47", \
            "7989.64, 8309.24, 8885.26, 9794.08, 11021.95, 12524.68", \
            "19093.6, 20242.31, 22307.62, 25530.52, 29840.77, 34981.02" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "75.2142, 99.2216, 153.9462, 280.4722, 570.232, 1240.544", \
            "75.2997, 99.3137, 154.0072, 280.5691, 570.2801, 1240.602", \
            "112.893, 132.095, 174.992, 285.649, 570.423, 1240.716", \
            "378.911, 430.28, 514.934, 633.172, 795.054, 1291.88", \
            "1425.03, 1590.14, 1844.28, 2171.8, 2506.21, 2852.37", \
            "5528.09, 6030.22, 6823.98, 7811.6, 8750.31, 9504.11" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "478.4074, 570.5045, 777.4027, 1246.72, 2308.755, 4749.783", \
            "628.5761, 720.7291, 927.8121, 1398.815, 2463.205, 4907.228", \
            "1186.19, 1276.015, 1481.015, 1950.399, 3014.86, 5460.168", \
            "2834.862, 3031.614, 3385.687, 3964.209, 5017.163, 7456.252", \
            "6217.99, 6780.15, 7791.91, 9401.56, 11653.07, 14657.69", \
            "11272.98, 12772.37, 15534.03, 20059.47, 26495.15, 34801.22" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "389.1031, 503.1854, 761.6641, 1353.668, 2701.57, 5808.384", \
            "389.0607, 503.1926, 761.5563, 1353.724, 2701.6, 5808.393", \
            "419.169, 518.351, 761.965, 1353.712, 2701.708, 5808.449", \
            "1085.377, 1173.36, 1322.333, 1644.569, 2747.054, 5808.624", \
            "3349.09, 3592, 3973.31, 4491.57, 5158.87, 6764.29", \
            "9525.22, 10321.97, 11595.06, 13286.09, 15187.09, 17256.15" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "143.2225, 162.3924, 205.3695, 303.0045, 523.9272, 1032.141", \
            "324.3812, 342.9062, 385.4631, 483.1257, 704.7441, 1214.263", \
            "899.862, 941.071, 1013.172, 1128.892, 1347.229, 1855.894", \
            "2473.255, 2602.241, 2820.831, 3146.793, 3583.028, 4169.772", \
            "6422.85, 6842.51, 7557.17, 8610.21, 9960.34, 11576.98", \
            "15347.43, 16584.57, 18772.62, 22133.95, 26531.09, 31717.46" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "79.5621, 103.8555, 159.042, 285.9535, 575.5878, 1243.964", \
            "86.3249, 107.1378, 158.9784, 285.9508, 575.6106, 1243.905", \
            "226.844, 241.113, 266.932, 337.363, 582.018, 1243.989", \
            "773.615, 803.378, 849.46, 916.263, 1025.293, 1400.081", \
            "2669.95, 2769.57, 2906.51, 3060.36, 3228.75, 3475.37", \
            "8279.53, 8756.18, 9449.47, 10201.87, 10823.12, 11331.27" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0007202236, 0.0007223218, 0.0007246692, 0.0007247373, 0.000712528, 0.0007285256", \
            "0.0007146562, 0.0007168078, 0.0007205032, 0.0007218253, 0.0007122625, 0.0007238165", \
            "0.0007087909, 0.0007113396, 0.0007147011, 0.0007168091, 0.0007086505, 0.0006712198", \
            "0.0007133649, 0.0007101666, 0.0007109696, 0.0007116773, 0.0007040075, 0.0006653504", \
            "0.0007395233, 0.0007394056, 0.0007392961, 0.0007382368, 0.0007085262, 0.0006632669", \
            "0.000862344, 0.0008606901, 0.0008560825, 0.0008482244, 0.0008379773, 0.000760648" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "-4.81382e-06, -2.452392e-06, 1.090422e-06, 6.792433e-06, 1.273337e-05, 1.723942e-05", \
            "-6.929665e-06, -4.365757e-06, 6.470782e-07, 6.454479e-06, 1.214327e-05, 1.872378e-05", \
            "-5.313346e-06, -4.779832e-06, -9.147553e-07, 4.834067e-06, 1.122565e-05, 1.811092e-05", \
            "1.022131e-05, 1.019986e-05, 9.596835e-06, 8.12993e-06, 1.009615e-05, 1.58713e-05", \
            "2.322072e-05, 2.274502e-05, 2.247299e-05, 2.181591e-05, 2.066085e-05, 1.802679e-05", \
            "5.113016e-05, 4.995926e-05, 4.782338e-05, 4.496509e-05, 4.126744e-05, 3.648739e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0008169973, 0.0008238882, 0.0008340998, 0.0008443163, 0.0008443428, 0.0008150923", \
            "0.0008029078, 0.0008101755, 0.0008226716, 0.0008363236, 0.0008400433, 0.0008153251", \
            "0.0006194942, 0.0006199446, 0.0008068553, 0.0008214923, 0.0008288824, 0.0008094256", \
            "0.0006164608, 0.0006121175, 0.0006129785, 0.0006072661, 0.0005916542, 0.0005439254", \
            "0.0006172439, 0.0006176548, 0.0006180304, 0.000620077, 0.0005823889, 0.0005487334", \
            "0.0009679722, 0.0009647442, 0.0009581588, 0.0006381587, 0.0006327115, 0.0006289319" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "-5.749078e-05, -5.558703e-05, -5.355848e-05, -5.164916e-05, -5.109482e-05, -5.134976e-05", \
            "-6.804715e-05, -6.503482e-05, -6.065375e-05, -5.613043e-05, -5.312832e-05, -5.085815e-05", \
            "-7.806488e-05, -7.696031e-05, -7.195805e-05, -6.624335e-05, -5.979386e-05, -5.46226e-05", \
            "-8.639792e-05, -8.413401e-05, -8.161474e-05, -7.632506e-05, -7.166052e-05, -6.377154e-05", \
            "-8.911595e-05, -8.757144e-05, -8.634345e-05, -8.355264e-05, -7.928255e-05, -7.438799e-05", \
            "-6.379058e-05, -6.531826e-05, -6.766016e-05, -7.091071e-05, -7.28174e-05, -7.384117e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0005796276, 0.0005825605, 0.0005856568, 0.0005863348, 0.0005772041, 0.00053816", \
            "0.0005706474, 0.0005737346, 0.0005786019, 0.0005799528, 0.0005734963, 0.0005360749", \
            "0.0005633715, 0.0005669136, 0.0005708303, 0.0005721541, 0.0005668243, 0.0005273376", \
            "0.0005787286, 0.000577015, 0.000567461, 0.000566205, 0.0005618511, 0.0005241822", \
            "0.000615406, 0.0006136858, 0.0006103609, 0.0006052965, 0.0005672518, 0.0005276913", \
            "0.0007112735, 0.0007060919, 0.000696313, 0.0006815644, 0.0006629382, 0.0006425917" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "6.330153e-05, 6.663912e-05, 7.141929e-05, 7.82539e-05, 8.486909e-05, 9.081563e-05", \
            "5.677448e-05, 6.00254e-05, 6.668494e-05, 7.460753e-05, 8.284364e-05, 9.061784e-05", \
            "5.694997e-05, 5.734635e-05, 6.041509e-05, 6.755281e-05, 7.733521e-05, 8.734199e-05", \
            "6.693975e-05, 6.714396e-05, 6.767961e-05, 6.85331e-05, 7.121887e-05, 8.004121e-05", \
            "9.279854e-05, 9.123847e-05, 8.866947e-05, 8.529759e-05, 8.275048e-05, 8.128193e-05", \
            "0.0001941637, 0.0001881473, 0.0001776348, 0.0001615117, 0.0001417831, 0.0001221119" \
          );
        }
      }
    }
  }
  cell (lull_sc__suminv_1) {
    area : 12.512;
    cell_leakage_power : 1.380184e-05;
    leakage_power () {
      when : "!A&!B&!CIN&!COUT_N";
      value : 3.507801e-06;
    }
    leakage_power () {
      when : "!A&!B&!CIN&COUT_N";
      value : 1.168126e-05;
    }
    leakage_power () {
      when : "!A&!B&CIN&!COUT_N";
      value : 6.078737e-06;
    }
    leakage_power () {
      when : "!A&!B&CIN&COUT_N";
      value : 2.353563e-05;
    }
    leakage_power () {
      when : "!A&B&!CIN&!COUT_N";
      value : 5.637168e-06;
    }
    leakage_power () {
      when : "!A&B&!CIN&COUT_N";
      value : 2.274862e-05;
    }
    leakage_power () {
      when : "!A&B&CIN&!COUT_N";
      value : 8.524447e-06;
    }
    leakage_power () {
      when : "!A&B&CIN&COUT_N";
      value : 1.639641e-05;
    }
    leakage_power () {
      when : "A&!B&!CIN&!COUT_N";
      value : 5.608605e-06;
    }
    leakage_power () {
      when : "A&!B&!CIN&COUT_N";
      value : 2.301022e-05;
    }
    leakage_power () {
      when : "A&!B&CIN&!COUT_N";
      value : 8.128676e-06;
    }
    leakage_power () {
      when : "A&!B&CIN&COUT_N";
      value : 1.64041e-05;
    }
    leakage_power () {
      when : "A&B&!CIN&!COUT_N";
      value : 8.196417e-06;
    }
    leakage_power () {
      when : "A&B&!CIN&COUT_N";
      value : 1.673577e-05;
    }
    leakage_power () {
      when : "A&B&CIN&!COUT_N";
      value : 3.403548e-05;
    }
    leakage_power () {
      when : "A&B&CIN&COUT_N";
      value : 1.060015e-05;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      related_bias_pin : VNB;
      voltage_name : VGND;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : VNB;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : VPB;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      related_bias_pin : VPB;
      voltage_name : VPWR;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002127949;
      rise_capacitance : 0.002152246;
      fall_capacitance : 0.002103652;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002489156;
      rise_capacitance : 0.002505759;
      fall_capacitance : 0.002472553;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.002986741;
      rise_capacitance : 0.003002148;
      fall_capacitance : 0.002971334;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (COUT_N) {
      direction : input;
      capacitance : 0.001296474;
      rise_capacitance : 0.001296114;
      fall_capacitance : 0.001296834;
      max_transition : 62200.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (SUM_N) {
      direction : output;
      function : "!((A&B&CIN) | ((A|B|CIN)&COUT_N))";
      max_capacitance : 0.0297;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "1000.608, 1137.434, 1441.647, 2125.626, 3659.639, 7164.767", \
            "1170.48, 1307.513, 1612.398, 2297.703, 3833.627, 7340.558", \
            "1743.691, 1880.944, 2187.022, 2873.131, 4410.438, 7919.884", \
            "3657.394, 3814.027, 4131.754, 4817.261, 6356.662, 9867.892", \
            "8547.45, 8932.13, 9663.2, 10997.38, 13129.09, 16763.98", \
            "17087.33, 18281.14, 20571.47, 24487.82, 30357.54, 38334.15" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "627.3972, 792.8465, 1164.123, 2007.464, 3914.898, 8293.37", \
            "627.501, 792.936, 1164.192, 2007.509, 3914.926, 8293.383", \
            "627.52, 792.989, 1164.396, 2007.664, 3915.02, 8293.436", \
            "788.942, 926.679, 1246.418, 2027.684, 3915.332, 8293.6", \
            "2033.79, 2278.58, 2962.95, 3701.58, 4982.53, 8542.97", \
            "7625.93, 8302.18, 9484.4, 11195.33, 13294.11, 16046.8" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "275.7222, 308.6751, 381.805, 545.7964, 912.342, 1749.105", \
            "472.8512, 505.8738, 579.1336, 743.3671, 1110.763, 1949.031", \
            "1144.835, 1177.305, 1249.789, 1413.668, 1781.295, 2620.095", \
            "3212.84, 3289.383, 3436.872, 3696.615, 4118.588, 4958.597", \
            "8785.5, 9031.02, 9494.94, 10276.37, 11429.8, 13001.16", \
            "22113.91, 22945.48, 24526.4, 27184.86, 31029.4, 35923.84" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "139.876, 179.4116, 268.4114, 471.5238, 932.797, 1994.447", \
            "139.8601, 179.4339, 268.4488, 471.5373, 932.765, 1994.465", \
            "147.682, 183.879, 268.608, 471.209, 932.83, 1994.455", \
            "370.86, 424.51, 522.598, 690.268, 1030.336, 1998.189", \
            "1297.71, 1452.68, 1706.25, 2074.1, 2530.06, 3160.78", \
            "5047.89, 5492.85, 6260.18, 7309.92, 8426.46, 9486.68" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "960.445, 1097.309, 1401.816, 2086.107, 3620.599, 7125.784", \
            "1112.066, 1249.284, 1554.596, 2240.578, 3777.477, 7285.544", \
            "1662.402, 1799.838, 2106.195, 2792.641, 4331.365, 7841.943", \
            "3572.192, 3738.243, 4067.748, 4754.882, 6296.522, 9810.132", \
            "8215.4, 8661.63, 9502.55, 10946.79, 13166.85, 16816.46", \
            "16316.06, 17581.85, 19988.02, 24096.11, 30259.47, 38623.45" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "627.4518, 792.9213, 1164.242, 2007.677, 3915.32, 8294.265", \
            "627.56, 793.011, 1164.315, 2007.729, 3915.361, 8294.313", \
            "627.583, 793.083, 1164.537, 2007.896, 3915.469, 8294.398", \
            "861.133, 991.173, 1288.67, 2041.595, 3915.828, 8294.57", \
            "2553.46, 2818.78, 3273.44, 3979.84, 5140.45, 8568.87", \
            "8165.44, 8876.18, 10100.06, 11848.08, 14005.81, 16693.13" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "256.221, 289.222, 362.4084, 526.3989, 893.162, 1730.19", \
            "439.9113, 472.9827, 546.315, 710.6141, 1078.052, 1916.341", \
            "1098.136, 1128.759, 1201.304, 1364.558, 1732.206, 2571.203", \
            "3145.181, 3216.584, 3351.039, 3613.427, 4062.254, 4903.352", \
            "8558.2, 8808.75, 9280.27, 10063.1, 11250.7, 12907.73", \
            "21153.74, 22056.18, 23727.93, 26502.26, 30418.87, 35487.67" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "139.989, 179.4962, 268.4621, 471.5368, 932.7943, 1994.496", \
            "139.9567, 179.4653, 268.4685, 471.5453, 932.804, 1994.496", \
            "102.102, 199.503, 276.744, 470.864, 932.75, 1994.483", \
            "327.6, 376.041, 458.918, 769.811, 1071.181, 2003.778", \
            "1224.24, 1373.98, 1629.55, 1981.79, 2755.25, 3305.07", \
            "4799.21, 5286.82, 6074.17, 7142.91, 8251.9, 9992.61" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "966.612, 1105.704, 1413.912, 2103.103, 3642.018, 7150.181", \
            "1091.753, 1231.761, 1542.034, 2235.702, 3781.505, 7296.693", \
            "1583.414, 1723.07, 2033.838, 2728.151, 4277.593, 7800.057", \
            "3369.804, 3524.789, 3876.842, 4565.144, 6106.182, 9625.462", \
            "7566.96, 8057.86, 8954.23, 10405.61, 12596.77, 16258.06", \
            "14518.44, 15735.01, 18066.35, 22551.39, 29000.31, 37157.24" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "627.4294, 792.8939, 1164.192, 2007.58, 3915.107, 8293.784", \
            "627.523, 792.966, 1164.238, 2007.592, 3915.079, 8293.689", \
            "627.623, 793.022, 1164.433, 2007.726, 3915.127, 8293.657", \
            "632.924, 1110.736, 1377.649, 2084.883, 3916.057, 8293.74", \
            "2155.39, 2417.87, 2866.01, 3498.79, 5528.01, 8740.96", \
            "8559.39, 9364, 10730.71, 11224.08, 13199.89, 15260.5" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "220.1543, 253.7558, 327.7364, 492.5375, 859.971, 1696.952", \
            "406.7097, 425.3756, 494.1404, 659.9541, 1028.772, 1867.888", \
            "1097.793, 1120.354, 1164.904, 1261.782, 1629.127, 2468.917", \
            "3124.722, 3198.043, 3336.444, 3569.214, 3914.471, 4637.021", \
            "8419.64, 8686.21, 9181.82, 9997.91, 11142.77, 12592.4", \
            "20488.03, 21462.73, 23259.64, 26184.24, 30224.54, 35186.31" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "140.5954, 179.8676, 268.6119, 471.5516, 932.7786, 1994.489", \
            "75.4947, 99.4314, 268.6767, 471.5923, 932.7993, 1994.488", \
            "96.863, 116.95, 163.803, 482.504, 932.893, 1994.472", \
            "315.951, 364.049, 449.585, 577.369, 757.67, 2047.282", \
            "1186.82, 1344.9, 1611.55, 1971.59, 2362.51, 2765.55", \
            "4695.44, 5192.75, 6026.56, 7150.51, 8271.39, 9221.84" \
          );
        }
      }
      timing () {
        related_pin : "COUT_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "542.9593, 638.0475, 849.8733, 1326.836, 2398.468, 4850.198", \
            "694.8261, 790.1401, 1002.379, 1480.243, 2553.839, 5008.409", \
            "1251.211, 1344.62, 1555.399, 2032.743, 3106.595, 5562.503", \
            "3013.373, 3186.141, 3507.44, 4050.884, 5108.482, 7559.092", \
            "6818.69, 7299.48, 8198.02, 9678.92, 11822.09, 14760.43", \
            "13032.2, 14347.06, 16804.7, 20951.36, 27042.14, 35104.95" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "422.8396, 539.0183, 800.7163, 1397.453, 2751.486, 5866.033", \
            "422.8719, 539.013, 800.7227, 1397.515, 2751.523, 5866.046", \
            "428.103, 538.431, 799.183, 1397.685, 2751.634, 5866.107", \
            "989.193, 1085.135, 1250.554, 1622.055, 2779.016, 5866.311", \
            "3052.22, 3311.82, 3734.6, 4316.31, 5052.42, 6752.26", \
            "8947.84, 9752.16, 11057.77, 12846, 14884.41, 17086.58" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "144.3308, 164.1426, 208.2127, 307.4083, 530.1183, 1040.162", \
            "326.7321, 345.5192, 388.7774, 487.7348, 711.1561, 1222.548", \
            "913.463, 952.579, 1021.739, 1134.536, 1353.752, 1864.237", \
            "2535.011, 2653.161, 2857.325, 3169.636, 3596.746, 4178.214", \
            "6677.89, 7053.9, 7708.86, 8703.5, 10010.83, 11604.05", \
            "16227.46, 17333.95, 19341.68, 22493.58, 26731.81, 31818.03" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "83.7571, 108.4191, 163.9774, 291.2945, 581.4658, 1250.616", \
            "87.3582, 108.8846, 162.4946, 291.0847, 581.4483, 1250.65", \
            "217.088, 232.936, 260.816, 336.169, 585.753, 1250.705", \
            "724.12, 761.75, 818.304, 897.611, 1015.875, 1400.605", \
            "2501.22, 2620.58, 2790.11, 2987.36, 3189.6, 3457.81", \
            "7954.05, 8451.61, 9175.95, 9998.66, 10701.16, 11270.39" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0008480661, 0.0008552489, 0.0008663246, 0.0008793358, 0.0008856749, 0.0008655409", \
            "0.0008430533, 0.0008501976, 0.0008623743, 0.0008763557, 0.0008819685, 0.0008672902", \
            "0.0008362419, 0.0008442727, 0.0008562961, 0.0008713746, 0.0008774934, 0.0008631814", \
            "0.0008354722, 0.0008422853, 0.0008504117, 0.0008666747, 0.0008724752, 0.0008549785", \
            "0.0009137288, 0.0009135588, 0.0009067235, 0.0008968086, 0.0008721911, 0.0008603233", \
            "0.0009931135, 0.0009919013, 0.0009893288, 0.0009841529, 0.0009738745, 0.0009447388" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "2.701604e-05, 3.372301e-05, 4.637602e-05, 6.35732e-05, 8.229112e-05, 0.0001027648", \
            "2.541966e-05, 3.231776e-05, 4.420151e-05, 6.220154e-05, 8.240984e-05, 0.0001031409", \
            "2.513302e-05, 3.009043e-05, 4.3167e-05, 5.883786e-05, 7.99105e-05, 0.0001022553", \
            "6.698844e-05, 6.626822e-05, 6.401822e-05, 6.482101e-05, 7.958428e-05, 0.0001004055", \
            "0.000116023, 0.0001148943, 0.0001141147, 0.0001113857, 0.0001068324, 0.0001036657", \
            "0.000162999, 0.0001627824, 0.0001613518, 0.0001584866, 0.0001542561, 0.0001473752" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0008527702, 0.0008601488, 0.0008713191, 0.0008850002, 0.0008914059, 0.0008758038", \
            "0.0008464201, 0.0008533274, 0.0008658099, 0.0008808929, 0.0008882298, 0.0008693401", \
            "0.0008391702, 0.0008458147, 0.0008588939, 0.0008732791, 0.0008828719, 0.0008657465", \
            "0.0008351364, 0.0008412345, 0.0008525146, 0.0008686902, 0.0008746101, 0.0008636846", \
            "0.0009127973, 0.0009114905, 0.0009076377, 0.0008978417, 0.0008835164, 0.0008587543", \
            "0.001005531, 0.001003762, 0.0009999837, 0.0009925781, 0.0009797021, 0.000943104" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "2.528973e-05, 3.261613e-05, 4.411385e-05, 6.127819e-05, 8.11022e-05, 0.0001009783", \
            "2.279944e-05, 3.034934e-05, 4.207046e-05, 6.017777e-05, 8.050028e-05, 0.000101335", \
            "-2.149072e-05, 3.102957e-05, 4.067003e-05, 5.69629e-05, 7.852971e-05, 0.0001001957", \
            "-4.693483e-07, -1.299188e-06, -1.600368e-06, 6.392098e-05, 7.726601e-05, 9.798142e-05", \
            "1.358684e-05, 1.430602e-05, 1.35738e-05, 1.311004e-05, 0.0001049747, 0.0001002643", \
            "3.990645e-05, 3.860141e-05, 3.726285e-05, 3.486542e-05, 3.225358e-05, 0.0001478906" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0009864887, 0.000995296, 0.001009494, 0.001025703, 0.001035145, 0.00101737", \
            "0.0009705914, 0.0009804129, 0.000996048, 0.001015668, 0.001029584, 0.001018313", \
            "0.0009524457, 0.0009617143, 0.0009788117, 0.0009994458, 0.001014736, 0.001006487", \
            "0.0006954249, 0.0009498137, 0.0009643955, 0.0009805072, 0.0009958085, 0.0009884522", \
            "0.0006970885, 0.0006977232, 0.0006981412, 0.0007006762, 0.0009931691, 0.0009773977", \
            "0.00115582, 0.001152518, 0.001145844, 0.0007112971, 0.0007087649, 0.000707044" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "2.772599e-05, 3.576918e-05, 4.974651e-05, 6.862789e-05, 8.965187e-05, 0.0001098739", \
            "-0.0001208547, -0.0001181753, 4.001559e-05, 6.220619e-05, 8.618849e-05, 0.0001099606", \
            "-0.0001325258, -0.0001296026, -0.0001260198, 4.841916e-05, 7.616572e-05, 0.0001049171", \
            "-0.0001390179, -0.00013808, -0.0001343697, -0.0001305554, -0.0001246898, 9.182695e-05", \
            "-0.0001426729, -0.0001421039, -0.0001400433, -0.0001376552, -0.0001335122, -0.0001282491", \
            "-0.0001237276, -0.0001250142, -0.000126772, -0.0001285403, -0.0001296108, -0.0001296817" \
          );
        }
      }
      internal_power () {
        related_pin : "COUT_N";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "0.0006706713, 0.0006767679, 0.0006862882, 0.0006959377, 0.0006956627, 0.0006672548", \
            "0.0006635486, 0.0006699759, 0.0006801311, 0.0006900123, 0.0006910913, 0.000666058", \
            "0.0006568797, 0.0006621693, 0.0006725322, 0.0006814064, 0.0006868589, 0.0006612528", \
            "0.0006825516, 0.0006777298, 0.0006762663, 0.0006821414, 0.0006823999, 0.0006604248", \
            "0.0007504627, 0.0007476668, 0.0007436714, 0.0007349596, 0.0006978562, 0.0006685638", \
            "0.0008648867, 0.0008611049, 0.0008530569, 0.0008375973, 0.0008181797, 0.0007923649" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "108, 385, 1370, 4900, 17500, 62200" \
          );
          index_2 ( \
            "0.000464, 0.00107, 0.00245, 0.00563, 0.0129, 0.0297" \
          );
          values ( \
            "8.745853e-05, 9.365033e-05, 0.0001042238, 0.0001174807, 0.0001318766, 0.0001465127", \
            "8.434091e-05, 9.071455e-05, 9.991337e-05, 0.0001139688, 0.0001303209, 0.0001467941", \
            "9.521488e-05, 9.41838e-05, 9.787687e-05, 0.0001098228, 0.0001255452, 0.0001435633", \
            "0.0001244957, 0.0001239893, 0.0001232339, 0.0001217122, 0.0001230904, 0.0001361413", \
            "0.0001635837, 0.0001621009, 0.0001592351, 0.0001551749, 0.000150831, 0.0001460635", \
            "0.000273448, 0.0002680316, 0.0002584849, 0.0002428994, 0.0002231796, 0.0002022221" \
          );
        }
      }
    }
  }
}
