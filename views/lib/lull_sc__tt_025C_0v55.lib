/* written by python3 -m lullcarry.characterise */
library (lull_sc__tt_025C_0v55) {
  comment : "The grids are scaled from the fanout-4 delay (44.8 ns) and the input capacitance (1 fF) of the inverter in benches/characterise/grid.sp.in, which has the library's devices and sizes, because lull_sc__inv_1 is not drawn yet. The input slews reach 1.1 times the output slew of sky130_fd_sc_hd__dfrtp_1 driving 20 fF (1.78e+03 ns).";
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 0.55;
  voltage_map (VPWR, 0.55);
  voltage_map (VPB, 0.55);
  voltage_map (VGND, 0.0);
  voltage_map (VNB, 0.0);
  default_operating_conditions : tt_025C_0v55;
  default_max_transition : 1960.0;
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
  operating_conditions (tt_025C_0v55) {
    process : 1.0;
    temperature : 25.0;
    voltage : 0.55;
  }
  lu_table_template (delay_template_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "11.2, 31.5, 88.4, 248, 697, 1960" \
    );
    index_2 ( \
      "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
    );
  }
  power_lut_template (energy_template_6x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "11.2, 31.5, 88.4, 248, 697, 1960" \
    );
    index_2 ( \
      "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
    );
  }
  cell (lull_sc__majinv_1) {
    area : 10.0096;
    cell_leakage_power : 0.00159785;
    leakage_power () {
      when : "!A&!B&!CIN";
      value : 0.0001596539;
    }
    leakage_power () {
      when : "!A&!B&CIN";
      value : 0.0004008749;
    }
    leakage_power () {
      when : "!A&B&!CIN";
      value : 0.000371269;
    }
    leakage_power () {
      when : "!A&B&CIN";
      value : 0.003356046;
    }
    leakage_power () {
      when : "A&!B&!CIN";
      value : 0.0003954716;
    }
    leakage_power () {
      when : "A&!B&CIN";
      value : 0.003138964;
    }
    leakage_power () {
      when : "A&B&!CIN";
      value : 0.003457713;
    }
    leakage_power () {
      when : "A&B&CIN";
      value : 0.001502812;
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
      capacitance : 0.002255131;
      rise_capacitance : 0.002281629;
      fall_capacitance : 0.002228632;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002792309;
      rise_capacitance : 0.002811656;
      fall_capacitance : 0.002772963;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.001370219;
      rise_capacitance : 0.001370167;
      fall_capacitance : 0.001370271;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (COUT_N) {
      direction : output;
      function : "!((A&B) | (CIN&(A|B)))";
      max_capacitance : 0.0321;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "63.18652, 72.99901, 95.39282, 146.2419, 262.5344, 526.5006", \
            "75.1896, 85.0325, 107.4941, 158.3877, 274.8388, 538.8945", \
            "109.352, 119.1934, 141.6632, 192.5003, 308.2407, 571.9348", \
            "200.0155, 210.3785, 232.9932, 283.9792, 399.8495, 663.3571", \
            "382.4195, 407.7795, 454.5495, 530.3305, 652.7795, 917.3425", \
            "637.76, 700.344, 817.597, 1007.842, 1277.059, 1624.798" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "40.13735, 52.50406, 80.92153, 149.8902, 298.7119, 637.5118", \
            "40.13759, 52.50485, 80.92135, 149.8775, 298.6874, 637.4714", \
            "40.1408, 52.5057, 80.9231, 145.6416, 293.7221, 637.4321", \
            "47.5114, 57.7213, 82.92, 145.6448, 293.7208, 631.5595", \
            "123.256, 136.502, 159.082, 196.914, 307.839, 631.56", \
            "363.895, 395.086, 445.306, 510.053, 572.914, 746.152" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "19.25812, 21.35679, 26.15516, 37.01584, 61.74756, 118.1998", \
            "33.48431, 35.59101, 40.40438, 51.29972, 76.1306, 132.6553", \
            "72.36165, 74.57795, 79.39475, 90.31155, 115.1822, 171.7799", \
            "164.8704, 170.1412, 179.9944, 196.2608, 222.4801, 279.3036", \
            "363.5355, 377.7515, 403.8695, 445.5585, 503.7655, 579.3135", \
            "753.421, 792.364, 864.085, 977.061, 1131.92, 1320.875" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "8.25861, 10.94931, 17.1397, 31.29634, 63.75785, 137.9104", \
            "8.26061, 10.9477, 17.14154, 31.29607, 63.75856, 137.9032", \
            "9.5494, 11.8255, 17.4494, 31.298, 63.7579, 137.9074", \
            "23.0324, 26.3749, 32.1695, 41.4785, 66.5911, 137.9204", \
            "64.9, 72.751, 85.541, 102.43, 122.987, 163.075", \
            "192.206, 211.256, 241.506, 280.21, 320.243, 361.182" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "63.4774, 73.82093, 97.10282, 148.9609, 265.7025, 529.9402", \
            "72.7836, 83.1888, 106.6357, 158.8387, 276.0647, 540.7514", \
            "101.3305, 111.6705, 135.0449, 187.2856, 304.8431, 570.0889", \
            "185.5678, 197.4893, 220.3324, 270.3621, 387.3357, 652.5864", \
            "342.1835, 372.4405, 427.8425, 512.1925, 637.9635, 901.6585", \
            "566.261, 626.315, 739.926, 959.137, 1249.163, 1608.733" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "43.23438, 55.82977, 84.63006, 149.9072, 298.7321, 637.539", \
            "43.22821, 55.82214, 84.61722, 149.891, 298.7048, 637.4946", \
            "43.229, 55.8195, 84.6106, 149.8767, 298.6843, 637.4481", \
            "50.1333, 58.7917, 81.9048, 142.5033, 298.6693, 637.4041", \
            "155.1816, 148.8, 171.03, 206.043, 309.063, 628.124", \
            "379.752, 416.405, 476.303, 519.045, 591.088, 752.652" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "19.50958, 21.56228, 26.2511, 36.9148, 61.36935, 117.5102", \
            "33.56784, 35.6472, 40.38741, 51.13097, 75.7218, 131.9565", \
            "72.19085, 74.43395, 79.21575, 90.02875, 114.7108, 171.0587", \
            "162.9838, 168.5708, 178.8483, 195.5239, 221.8705, 278.5053", \
            "354.9305, 370.4395, 398.4925, 442.0995, 501.8925, 578.3005", \
            "723.355, 766.701, 844.694, 964.575, 1124.897, 1317.334" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "7.81805, 10.46936, 16.6286, 30.78953, 63.39555, 137.9716", \
            "7.82191, 10.47426, 16.6357, 30.79732, 63.4029, 137.968", \
            "9.1666, 11.4061, 16.9618, 30.8199, 63.4102, 137.9774", \
            "22.6148, 25.9885, 31.8831, 41.274, 66.3166, 137.9969", \
            "64.717, 72.779, 85.689, 102.75, 123.467, 163.537", \
            "193.785, 213.242, 244.459, 283.341, 322.802, 363.18" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "49.40572, 59.30897, 81.84789, 132.6926, 248.2984, 511.3819", \
            "59.34053, 69.2556, 91.8555, 142.8569, 258.7074, 522.0676", \
            "88.80875, 98.61535, 121.0777, 171.9881, 287.924, 551.5506", \
            "167.9107, 181.2869, 205.9703, 255.8705, 371.221, 634.5997", \
            "306.1505, 337.1995, 393.3015, 481.4375, 610.0755, 871.1005", \
            "483.328, 552.03, 679.631, 884.298, 1171.9, 1542.896" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "40.13696, 52.50378, 80.9217, 145.6434, 293.7214, 631.5837", \
            "40.13716, 52.50462, 80.92126, 145.6435, 293.7216, 631.5847", \
            "40.4292, 52.4179, 80.9207, 145.6427, 293.7212, 631.5886", \
            "70.3351, 76.7747, 94.6351, 148.4656, 293.7216, 631.5615", \
            "176.356, 189.8679, 211.1543, 241.25, 328.486, 631.899", \
            "413.386, 450.808, 509.826, 584.188, 666.559, 808.742" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "14.83399, 16.96632, 21.80717, 32.71809, 57.51729, 113.9483", \
            "27.54779, 29.63791, 34.46023, 45.39096, 70.2601, 126.8151", \
            "60.79335, 64.18365, 70.25345, 81.10935, 105.8723, 162.4589", \
            "133.902, 141.9446, 155.8425, 176.8635, 206.6753, 262.6293", \
            "286.0276, 306.0595, 340.5995, 391.5905, 458.9505, 544.2415", \
            "584.194, 631.676, 715.836, 842.687, 1009.824, 1210.703" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "8.26799, 10.95245, 17.14167, 31.2943, 63.75782, 137.9097", \
            "8.59055, 11.01608, 17.09705, 31.29672, 63.75811, 137.9085", \
            "16.9011, 18.2997, 21.5662, 32.5427, 63.759, 137.905", \
            "44.1262, 46.5072, 50.4348, 56.6836, 74.1542, 138.5185", \
            "117.9918, 123.6486, 131.9002, 142.272, 156.581, 185.675", \
            "298.191, 315.965, 341.762, 370.623, 399.393, 433.147" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0007586428, 0.0007612649, 0.0007643406, 0.0008075391, 0.0008080016, 0.0007782741", \
            "0.0007527629, 0.0007562005, 0.0007597409, 0.0008038853, 0.0008017857, 0.0007718148", \
            "0.0007463968, 0.0007502764, 0.0007541424, 0.0007563848, 0.0007451815, 0.0007714678", \
            "0.0007411405, 0.0007445301, 0.0007495994, 0.0007496546, 0.0007413769, 0.0007010978", \
            "0.0007605687, 0.0007594197, 0.0007513237, 0.0007472002, 0.000735242, 0.0006950747", \
            "0.0008762509, 0.0008728838, 0.0008661755, 0.0008552282, 0.000749255, 0.0006946575" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "-1.840221e-05, -1.504691e-05, -1.034281e-05, -3.595817e-06, 2.870015e-06, 8.243212e-06", \
            "-2.021044e-05, -1.695981e-05, -1.145164e-05, -5.114155e-06, 1.871507e-06, 9.252371e-06", \
            "-2.297704e-05, -2.033872e-05, -1.423341e-05, -7.327276e-06, 7.691404e-07, 8.665003e-06", \
            "-1.131072e-05, -1.183757e-05, -1.396827e-05, -8.512269e-06, -9.378574e-07, 6.889618e-06", \
            "3.955209e-06, 3.513321e-06, 2.610001e-06, 1.340582e-06, -1.806122e-06, 4.979419e-06", \
            "3.144507e-05, 2.996013e-05, 2.764402e-05, 2.39439e-05, 1.932004e-05, 1.330794e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0008640731, 0.0008728277, 0.0008854544, 0.0008988718, 0.0009001776, 0.0008706971", \
            "0.0008493473, 0.0008583943, 0.0008736674, 0.0008895171, 0.000897183, 0.0008709341", \
            "0.0008336981, 0.0008425423, 0.0008566084, 0.0008740055, 0.0008852438, 0.0008653255", \
            "0.0006325865, 0.0006313578, 0.0006315375, 0.0006249433, 0.0008713382, 0.0008540823", \
            "0.0008760927, 0.0006378094, 0.0006344511, 0.0006224132, 0.0006008445, 0.0005500585", \
            "0.0009823424, 0.0009778203, 0.0009691532, 0.0006557609, 0.0006235931, 0.0005613549" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "-7.70828e-05, -7.435324e-05, -7.113701e-05, -6.849643e-05, -6.751207e-05, -6.779598e-05", \
            "-8.846182e-05, -8.445024e-05, -7.875818e-05, -7.315885e-05, -6.976401e-05, -6.796199e-05", \
            "-0.0001015458, -9.754696e-05, -9.124616e-05, -8.294434e-05, -7.528998e-05, -7.031305e-05", \
            "-0.0001102214, -0.0001074463, -0.0001031551, -9.574925e-05, -8.670619e-05, -7.776544e-05", \
            "-0.0001126661, -0.0001114533, -0.0001085622, -0.0001044036, -9.820918e-05, -8.961453e-05", \
            "-8.904187e-05, -9.093519e-05, -9.323609e-05, -9.550547e-05, -9.596269e-05, -9.432693e-05" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0006012032, 0.0006049384, 0.000609293, 0.0006106504, 0.0006009909, 0.0005573863", \
            "0.0005924116, 0.0005968206, 0.0006017936, 0.0006048579, 0.0005961777, 0.000555345", \
            "0.0005849329, 0.0005882352, 0.0005934414, 0.0005961833, 0.000589197, 0.0005534856", \
            "0.0005852938, 0.0005867783, 0.0005896973, 0.0005901013, 0.0005803567, 0.0005475622", \
            "0.0006255714, 0.0006225704, 0.0006163055, 0.0005964081, 0.0005811562, 0.0005431105", \
            "0.0007145562, 0.0007084657, 0.0006975123, 0.0006807119, 0.0006234488, 0.0005672038" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "5.913061e-05, 6.303035e-05, 6.999485e-05, 7.773399e-05, 8.578239e-05, 9.292617e-05", \
            "5.158003e-05, 5.698697e-05, 6.489319e-05, 7.467564e-05, 8.451095e-05, 9.26616e-05", \
            "4.689039e-05, 4.95227e-05, 5.651122e-05, 6.775137e-05, 7.967807e-05, 9.07563e-05", \
            "5.809611e-05, 5.818581e-05, 5.856322e-05, 6.156059e-05, 7.197627e-05, 8.520374e-05", \
            "8.63729e-05, 8.429454e-05, 8.109426e-05, 7.749515e-05, 7.413533e-05, 7.968535e-05", \
            "0.0001743841, 0.0001678088, 0.000156534, 0.0001402662, 0.0001216481, 0.0001048144" \
          );
        }
      }
    }
  }
  cell (lull_sc__suminv_1) {
    area : 12.512;
    cell_leakage_power : 0.0015653;
    leakage_power () {
      when : "!A&!B&!CIN&!COUT_N";
      value : 0.000152881;
    }
    leakage_power () {
      when : "!A&!B&!CIN&COUT_N";
      value : 0.0005347597;
    }
    leakage_power () {
      when : "!A&!B&CIN&!COUT_N";
      value : 0.0002606733;
    }
    leakage_power () {
      when : "!A&!B&CIN&COUT_N";
      value : 0.003355908;
    }
    leakage_power () {
      when : "!A&B&!CIN&!COUT_N";
      value : 0.0002620287;
    }
    leakage_power () {
      when : "!A&B&!CIN&COUT_N";
      value : 0.003138998;
    }
    leakage_power () {
      when : "!A&B&CIN&!COUT_N";
      value : 0.0003669318;
    }
    leakage_power () {
      when : "!A&B&CIN&COUT_N";
      value : 0.002289089;
    }
    leakage_power () {
      when : "A&!B&!CIN&!COUT_N";
      value : 0.0002618323;
    }
    leakage_power () {
      when : "A&!B&!CIN&COUT_N";
      value : 0.003101432;
    }
    leakage_power () {
      when : "A&!B&CIN&!COUT_N";
      value : 0.0003713345;
    }
    leakage_power () {
      when : "A&!B&CIN&COUT_N";
      value : 0.002289192;
    }
    leakage_power () {
      when : "A&B&!CIN&!COUT_N";
      value : 0.0003954104;
    }
    leakage_power () {
      when : "A&B&!CIN&COUT_N";
      value : 0.002265056;
    }
    leakage_power () {
      when : "A&B&CIN&!COUT_N";
      value : 0.004574878;
    }
    leakage_power () {
      when : "A&B&CIN&COUT_N";
      value : 0.001424391;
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
      capacitance : 0.002276496;
      rise_capacitance : 0.002301907;
      fall_capacitance : 0.002251085;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002623883;
      rise_capacitance : 0.002638032;
      fall_capacitance : 0.002609734;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (CIN) {
      direction : input;
      capacitance : 0.003139848;
      rise_capacitance : 0.003156671;
      fall_capacitance : 0.003123024;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (COUT_N) {
      direction : input;
      capacitance : 0.001373048;
      rise_capacitance : 0.001373025;
      fall_capacitance : 0.00137307;
      max_transition : 1960.0;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
    }
    pin (SUM_N) {
      direction : output;
      function : "!((A&B&CIN) | ((A|B|CIN)&COUT_N))";
      max_capacitance : 0.0321;
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "105.168, 120.0354, 153.5418, 228.3877, 397.1028, 778.7609", \
            "116.8574, 131.7539, 165.3509, 240.3494, 409.2649, 791.0522", \
            "148.3944, 163.2972, 196.9174, 271.9928, 441.1167, 823.2615", \
            "230.533, 245.4116, 279.0349, 354.1268, 523.2798, 905.6378", \
            "428.3295, 451.2035, 496.5325, 580.0595, 749.6425, 1132.355", \
            "743.381, 798.021, 902.935, 1079.455, 1349.38, 1767.572" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "66.6447, 84.83514, 126.1753, 219.3599, 430.9671, 911.4243", \
            "66.6454, 84.8302, 126.1766, 219.3606, 430.9584, 911.4253", \
            "66.6494, 84.8342, 126.1752, 219.3618, 430.9574, 911.4286", \
            "67.5159, 85.1526, 126.1677, 219.362, 430.9472, 911.438", \
            "121.871, 138.448, 171.293, 243.068, 434.278, 911.414", \
            "329.598, 360.253, 413.179, 493.052, 623.599, 971.744" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "28.51747, 32.12526, 40.23473, 58.26994, 98.75692, 190.1627", \
            "42.54894, 46.16564, 54.28882, 72.3477, 112.8981, 204.3657", \
            "80.22565, 83.81695, 91.92715, 110.0023, 150.6009, 242.2269", \
            "176.7442, 182.0804, 192.56, 211.7567, 252.2832, 343.9848", \
            "391.7795, 404.2255, 427.8225, 467.8055, 529.7445, 627.2195", \
            "830.872, 863.227, 924.532, 1026.13, 1173.909, 1369.228" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "14.46149, 18.78041, 28.64846, 51.01702, 102.0483, 218.2241", \
            "14.4602, 18.78228, 28.64865, 51.01879, 102.0461, 218.2228", \
            "14.405, 18.7095, 28.6216, 51.0174, 102.0513, 218.226", \
            "23.7587, 27.8659, 35.9063, 54.3393, 102.1485, 218.2268", \
            "60.132, 68.011, 82.168, 104.229, 138.792, 228.457", \
            "176.683, 194.97, 226.028, 268.931, 320.989, 391.346" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "100.9156, 115.8109, 149.371, 224.3016, 393.1591, 775.0293", \
            "110.9413, 125.8759, 159.5463, 234.6686, 403.7786, 785.9272", \
            "140.3065, 155.2461, 188.9405, 264.1492, 433.491, 815.9611", \
            "222.2542, 237.1468, 270.8651, 346.1339, 515.5469, 898.2978", \
            "415.6525, 440.9555, 489.7815, 576.0925, 746.2795, 1129.51", \
            "712.638, 771.38, 883.819, 1072.962, 1356.7, 1778.088" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "66.69556, 84.90049, 126.2729, 219.5289, 431.2884, 912.0533", \
            "66.698, 84.898, 126.2764, 219.5334, 431.2873, 912.0653", \
            "66.7041, 84.9018, 126.2779, 219.5385, 431.2931, 912.0792", \
            "69.2284, 86.2682, 126.3686, 219.5421, 431.2852, 912.095", \
            "138.452, 154.458, 184.829, 250.489, 435.767, 912.075", \
            "359.067, 392.054, 448.228, 529.261, 649.299, 978.887" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "26.36579, 29.97939, 38.09391, 56.13438, 96.65152, 188.1157", \
            "39.28908, 42.91246, 51.04563, 69.1166, 109.6919, 201.2434", \
            "75.78635, 79.32075, 87.36855, 105.423, 146.0403, 237.6775", \
            "171.4625, 176.0366, 185.9421, 206.6583, 247.1951, 338.9601", \
            "380.8555, 393.0245, 416.1135, 456.3755, 523.2865, 622.6745", \
            "797.329, 831.114, 894.879, 998.685, 1154.491, 1361.004" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "14.47929, 18.79297, 28.65807, 51.02866, 102.07, 218.2625", \
            "14.47378, 18.79185, 28.65902, 51.02915, 102.0711, 218.2648", \
            "15.0622, 19.0129, 28.5491, 51.0047, 102.0718, 218.2692", \
            "19.8202, 23.0365, 41.0561, 57.2257, 102.7062, 218.2731", \
            "55.856, 63.228, 76.292, 117.731, 148.014, 231.422", \
            "167.823, 186.881, 218.158, 260.126, 348.506, 410.754" \
          );
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "102.2262, 117.431, 151.5081, 227.0774, 396.4709, 778.5964", \
            "109.7228, 125.0236, 159.3649, 235.4605, 405.5707, 788.3642", \
            "134.1639, 149.4218, 183.7365, 259.9785, 430.6737, 814.37", \
            "208.9753, 223.8055, 257.6415, 333.3119, 503.5827, 887.5648", \
            "379.6015, 406.3535, 457.9545, 548.1835, 716.4795, 1098.272", \
            "635.443, 692.678, 802.943, 992.806, 1280.832, 1706.427" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "66.67222, 84.86902, 126.2231, 219.4344, 431.0961, 911.6587", \
            "66.6647, 84.855, 126.2106, 219.4153, 431.0548, 911.603", \
            "66.6601, 84.8499, 126.1965, 219.3998, 431.0275, 911.5593", \
            "72.9371, 88.9738, 127.4149, 219.3978, 430.995, 911.531", \
            "156.9929, 174.2928, 205.409, 265.306, 441.237, 911.479", \
            "377.766, 416.077, 481.039, 487.108, 703.422, 1009.641" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "22.8424, 26.53702, 34.76044, 52.90741, 93.50172, 184.9489", \
            "35.58338, 37.99827, 46.29256, 64.55342, 105.2833, 196.94", \
            "74.87275, 76.96085, 81.72075, 97.41965, 138.2207, 230.0147", \
            "170.2009, 174.918, 183.9324, 199.1566, 231.5788, 322.985", \
            "374.4015, 387.3835, 411.7635, 451.2375, 507.5295, 587.8635", \
            "773.22, 810.071, 878.43, 987.643, 1138.772, 1325.158" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "14.54474, 18.83463, 28.67208, 51.02534, 102.057, 218.2405", \
            "7.8536, 18.83356, 28.67857, 51.02593, 102.0563, 218.2339", \
            "8.3719, 10.7688, 16.7093, 50.9761, 102.0563, 218.2312", \
            "19.2235, 22.3605, 28.3842, 38.5769, 105.4259, 218.242", \
            "54.533, 62.229, 75.512, 94.12, 117.377, 243.7", \
            "164.679, 184.151, 216.68, 260.284, 306.497, 353.176" \
          );
        }
      }
      timing () {
        related_pin : "COUT_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "56.69178, 66.92762, 90.04732, 141.7456, 258.4165, 522.6711", \
            "66.81001, 77.0574, 100.2171, 152.0293, 268.9056, 533.4204", \
            "96.23415, 106.4347, 129.5259, 181.2896, 298.2391, 562.9768", \
            "179.4886, 191.3846, 214.2723, 265.1281, 381.615, 646.1255", \
            "337.3385, 364.2185, 414.1495, 495.6525, 620.3775, 882.6985", \
            "559.952, 619.982, 733.562, 921.506, 1194.451, 1555.842" \
          );
        }
        rise_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "44.26225, 56.90384, 85.7706, 151.1139, 299.9991, 638.8545", \
            "44.26436, 56.90464, 85.76484, 151.1144, 299.999, 638.8555", \
            "43.9386, 56.8523, 85.7726, 151.1154, 299.9999, 638.8514", \
            "64.7495, 72.5525, 94.0374, 152.1289, 300.0002, 638.8256", \
            "161.7823, 176.0728, 199.4995, 233.207, 329.103, 638.865", \
            "391.369, 427.952, 487.58, 565.591, 654.391, 806.002" \
          );
        }
        cell_fall (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "14.96449, 17.18087, 22.16829, 33.2836, 58.31922, 114.9835", \
            "27.80551, 29.93807, 34.86239, 45.97514, 71.0777, 127.8717", \
            "61.84255, 65.05875, 70.90225, 81.74195, 106.698, 163.5263", \
            "137.5441, 144.9768, 158.0542, 178.294, 207.5524, 263.6907", \
            "297.5812, 315.6435, 347.5565, 395.9475, 461.4405, 545.6435", \
            "616.255, 658.992, 736.117, 855.689, 1017.116, 1214.597" \
          );
        }
        fall_transition (delay_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "8.78478, 11.5215, 17.76854, 31.97994, 64.52208, 138.7891", \
            "8.81147, 11.36135, 17.6291, 31.96528, 64.52208, 138.7849", \
            "16.3167, 17.8031, 21.4024, 32.8599, 64.5005, 138.788", \
            "41.5545, 44.3334, 48.8401, 55.7391, 74.0981, 139.2605", \
            "110.6868, 117.287, 126.9828, 139.123, 154.969, 185.282", \
            "284.814, 303.395, 330.966, 362.916, 394.826, 430.892" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0009129456, 0.0009207282, 0.0009334304, 0.0009476132, 0.0009536797, 0.0009329728", \
            "0.0009071684, 0.000915277, 0.0009284793, 0.0009435691, 0.0009516635, 0.0009309515", \
            "0.0009009067, 0.000908491, 0.0009220374, 0.0009379162, 0.0009479836, 0.0009287068", \
            "0.0008951809, 0.0009020716, 0.0009156465, 0.00093205, 0.0009402023, 0.0009220982", \
            "0.0009170777, 0.0009102621, 0.0009142381, 0.0009280496, 0.0009367143, 0.0009180446", \
            "0.001000896, 0.0009981409, 0.0009921627, 0.000980273, 0.000941872, 0.0009175824" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "1.960815e-05, 2.769097e-05, 4.132593e-05, 6.095727e-05, 8.354178e-05, 0.0001072036", \
            "1.627981e-05, 2.500343e-05, 3.853086e-05, 5.929486e-05, 8.236531e-05, 0.0001068655", \
            "1.353065e-05, 2.216365e-05, 3.59235e-05, 5.616258e-05, 8.080658e-05, 0.0001050685", \
            "2.708244e-05, 2.846274e-05, 3.765374e-05, 5.327534e-05, 7.715704e-05, 0.0001032107", \
            "8.240284e-05, 8.136357e-05, 7.891376e-05, 7.356278e-05, 7.860437e-05, 9.925003e-05", \
            "0.0001350427, 0.0001340543, 0.0001316529, 0.0001271801, 0.000119401, 0.0001076016" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0009100121, 0.0009181395, 0.0009313203, 0.0009467859, 0.0009562038, 0.0009396983", \
            "0.0009031739, 0.0009112838, 0.0009258167, 0.0009428183, 0.0009529584, 0.0009351101", \
            "0.0008953179, 0.0009038604, 0.0009175684, 0.0009348678, 0.0009470734, 0.0009340367", \
            "0.0008883313, 0.0008971208, 0.000911131, 0.0009283588, 0.0009407855, 0.0009255303", \
            "0.0009134903, 0.000907031, 0.0009116307, 0.0009258713, 0.0009365616, 0.0009219377", \
            "0.001011315, 0.001007553, 0.0009995074, 0.0009844877, 0.0009514781, 0.0009300167" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "1.908347e-05, 2.776619e-05, 4.10817e-05, 6.094803e-05, 8.482449e-05, 0.0001083946", \
            "1.604421e-05, 2.454719e-05, 3.890614e-05, 5.903956e-05, 8.334881e-05, 0.0001085325", \
            "1.359144e-05, 2.160059e-05, 3.606908e-05, 5.600432e-05, 8.156631e-05, 0.0001071652", \
            "-2.497937e-05, -2.52135e-05, 3.938677e-05, 5.522669e-05, 7.849362e-05, 0.0001053405", \
            "-6.576798e-06, -6.942071e-06, -7.538601e-06, 7.753484e-05, 7.97977e-05, 0.0001025266", \
            "1.877373e-05, 1.771212e-05, 1.59701e-05, 1.317874e-05, 0.0001274619, 0.0001142206" \
          );
        }
      }
      internal_power () {
        related_pin : "CIN";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.001044337, 0.001054916, 0.001071515, 0.001090546, 0.001102067, 0.001085221", \
            "0.001028139, 0.001039029, 0.0010576, 0.001081154, 0.001098416, 0.00108473", \
            "0.001009514, 0.001019915, 0.001039079, 0.001063415, 0.001084508, 0.001076829", \
            "0.0009967457, 0.001006805, 0.001023164, 0.001046267, 0.001066356, 0.001063894", \
            "0.001034721, 0.001030126, 0.001025846, 0.001043048, 0.00105625, 0.001048718", \
            "0.001160739, 0.001156186, 0.001146952, 0.0007280447, 0.001085708, 0.001053826" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "2.617643e-05, 3.611656e-05, 5.192373e-05, 7.473146e-05, 9.954661e-05, 0.0001238433", \
            "-0.0001417037, 2.384813e-05, 4.330963e-05, 6.828356e-05, 9.628348e-05, 0.0001236785", \
            "-0.0001543498, -0.0001502301, -0.0001441404, 5.497678e-05, 8.820494e-05, 0.0001199848", \
            "-0.0001636652, -0.0001604589, -0.000156695, -0.0001486393, 7.319228e-05, 0.0001105028", \
            "-0.0001674919, -0.0001660304, -0.0001632087, -0.0001585647, -0.0001521994, 9.771103e-05", \
            "-0.0001496672, -0.0001506396, -0.0001521924, -0.0001533665, -0.0001528716, -0.0001498449" \
          );
        }
      }
      internal_power () {
        related_pin : "COUT_N";
        rise_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "0.0007076143, 0.000714443, 0.0007250423, 0.0007357399, 0.000737257, 0.0007077266", \
            "0.0006999597, 0.0007072828, 0.0007185998, 0.0007313182, 0.0007338808, 0.0007063871", \
            "0.0006929586, 0.0006991654, 0.0007105543, 0.0007234581, 0.0007283731, 0.0007016128", \
            "0.0006941922, 0.0006991412, 0.0007055213, 0.0007158794, 0.0007205641, 0.0006944156", \
            "0.0007554477, 0.0007510938, 0.000740469, 0.0007265758, 0.0007215519, 0.0006884469", \
            "0.0008652815, 0.0008596185, 0.0008486272, 0.0008302664, 0.000761993, 0.0007256151" \
          );
        }
        fall_power (energy_template_6x6) {
          index_1 ( \
            "11.2, 31.5, 88.4, 248, 697, 1960" \
          );
          index_2 ( \
            "0.000502, 0.00115, 0.00265, 0.00609, 0.014, 0.0321" \
          );
          values ( \
            "8.613998e-05, 9.423461e-05, 0.000106065, 0.0001220442, 0.00013954, 0.0001570644", \
            "8.192724e-05, 8.840384e-05, 0.0001010114, 0.0001183372, 0.0001382047, 0.0001565346", \
            "8.381834e-05, 8.705856e-05, 9.656346e-05, 0.0001120347, 0.0001335711, 0.0001541122", \
            "0.0001123706, 0.0001114068, 0.0001094615, 0.0001113801, 0.0001265456, 0.0001486673", \
            "0.0001559474, 0.0001536567, 0.0001497028, 0.0001441369, 0.0001366297, 0.0001450932", \
            "0.000253811, 0.0002479354, 0.0002373131, 0.0002212856, 0.0002015273, 0.0001813183" \
          );
        }
      }
    }
  }
}
