/* Test case of check-views on the ring: sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA
   of the CI build of 2026-12-21 at slow_1p08V_3p0V_125C, without power groups. */
library (ilpadcorner_slow_1p08V_3p0V_125C) {
  comment : "sg13g2_io pads characterised by ilpadcorner";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (slow_1p08V_3p0V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p0V_125C;
  voltage_map (vdd, 1.08);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3);
  voltage_map (iovss, 0);
  lu_table_template (delay_template_11x6) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
    index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
  }
  lu_table_template (delay_template_7x1) {
    variable_1 : input_net_transition;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
  }
  lu_table_template (delay_template_7x6_16) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
    index_2 ("1, 2, 3, 4, 7, 10");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0314607;
      rise_capacitance : 0.0315265;
      fall_capacitance : 0.0313948;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0289788;
      rise_capacitance : 0.0286813;
      fall_capacitance : 0.0292763;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.168193;
      rise_capacitance : 0.168265;
      fall_capacitance : 0.168121;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 10;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.37852, 2.61523, 2.81407, 2.99771, 3.51551, 4.01869", \
            "2.40055, 2.6369, 2.83554, 3.01928, 3.53698, 4.03978", \
            "2.41681, 2.65334, 2.85203, 3.03563, 3.55304, 4.05583", \
            "2.4481, 2.68496, 2.88384, 3.06754, 3.58508, 4.08796", \
            "2.48985, 2.72678, 2.92566, 3.10916, 3.6273, 4.13037", \
            "2.54167, 2.77859, 2.97767, 3.16126, 3.67908, 4.182", \
            "2.60044, 2.83746, 3.03658, 3.22035, 3.73851, 4.24134" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.708441, 1.03377, 1.35267, 1.67457, 2.66005, 3.66538", \
            "0.70845, 1.03372, 1.35269, 1.67444, 2.66005, 3.66536", \
            "0.708344, 1.03372, 1.3527, 1.67456, 2.66004, 3.66536", \
            "0.708361, 1.03374, 1.35278, 1.67456, 2.66004, 3.66539", \
            "0.708402, 1.03373, 1.35277, 1.67457, 2.66003, 3.6655", \
            "0.708458, 1.03377, 1.3528, 1.67457, 2.66003, 3.66539", \
            "0.708683, 1.03382, 1.35277, 1.67446, 2.65981, 3.6654" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.37517, 2.56038, 2.72747, 2.88656, 3.35227, 3.82492", \
            "2.39886, 2.58386, 2.75102, 2.90958, 3.37497, 3.84794", \
            "2.41894, 2.60412, 2.77124, 2.92989, 3.3948, 3.86691", \
            "2.46207, 2.64717, 2.81425, 2.97273, 3.43758, 3.90862", \
            "2.53556, 2.72071, 2.88774, 3.04634, 3.51053, 3.98178", \
            "2.65067, 2.8358, 3.00278, 3.16138, 3.6258, 4.09733", \
            "2.82501, 3.01014, 3.17715, 3.33574, 3.80056, 4.27216" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.82313, 1.07036, 1.33719, 1.62176, 2.52325, 3.45613", \
            "0.824822, 1.07174, 1.33827, 1.62276, 2.52392, 3.45677", \
            "0.827641, 1.07408, 1.3402, 1.6244, 2.52509, 3.45766", \
            "0.833611, 1.07913, 1.34459, 1.62814, 2.52813, 3.45939", \
            "0.838868, 1.08355, 1.34813, 1.63125, 2.52966, 3.46139", \
            "0.840138, 1.08462, 1.34907, 1.63203, 2.53045, 3.46207", \
            "0.834401, 1.07983, 1.34504, 1.62863, 2.52821, 3.46001" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.36883, 2.60721, 2.80654, 2.99031, 3.50825, 4.01147", \
            "2.38752, 2.62587, 2.82503, 3.00873, 3.52678, 4.03008", \
            "2.40354, 2.64194, 2.84125, 3.02513, 3.54288, 4.04621", \
            "2.43286, 2.67168, 2.87102, 3.05496, 3.5732, 4.07614", \
            "2.47145, 2.71021, 2.90964, 3.09355, 3.61155, 4.11519", \
            "2.52028, 2.75906, 2.95864, 3.14261, 3.66035, 4.16372", \
            "2.57517, 2.81395, 3.01353, 3.19751, 3.71617, 4.21891" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.714472, 1.03604, 1.35393, 1.67519, 2.66029, 3.66554", \
            "0.714471, 1.03601, 1.35386, 1.67528, 2.66029, 3.66549", \
            "0.714483, 1.03605, 1.35386, 1.67513, 2.66029, 3.66556", \
            "0.714498, 1.03606, 1.35399, 1.67525, 2.66001, 3.6655", \
            "0.714479, 1.03606, 1.35388, 1.67518, 2.66029, 3.66555", \
            "0.71451, 1.03605, 1.35397, 1.67523, 2.66029, 3.66551", \
            "0.714514, 1.03606, 1.35388, 1.67513, 2.66019, 3.66549" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.15858, 2.3642, 2.54719, 2.72187, 3.22839, 3.72709", \
            "2.18059, 2.38616, 2.56923, 2.74388, 3.25059, 3.74919", \
            "2.19624, 2.40168, 2.58468, 2.75866, 3.26478, 3.76337", \
            "2.22148, 2.42716, 2.61016, 2.78436, 3.28983, 3.78855", \
            "2.25406, 2.45976, 2.64297, 2.81783, 3.32528, 3.82198", \
            "2.29419, 2.4999, 2.683, 2.85746, 3.3641, 3.86191", \
            "2.33919, 2.54487, 2.72792, 2.90243, 3.40988, 3.9077" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.565639, 0.869101, 1.17539, 1.48589, 2.43386, 3.39478", \
            "0.565668, 0.869024, 1.17535, 1.48588, 2.43385, 3.39478", \
            "0.565668, 0.869011, 1.17539, 1.48584, 2.43369, 3.39476", \
            "0.565672, 0.868953, 1.17536, 1.48588, 2.43386, 3.39486", \
            "0.565677, 0.869011, 1.17537, 1.48587, 2.43369, 3.39474", \
            "0.565724, 0.868988, 1.17537, 1.48582, 2.43384, 3.39485", \
            "0.565722, 0.869037, 1.17537, 1.48587, 2.43382, 3.39471" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "1.6687, 1.69419, 1.71516, 1.75551, 1.80898, 1.88517, 1.99608" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.714472, 1.03604, 1.35393, 1.67519, 2.66029, 3.66554", \
            "0.714471, 1.03601, 1.35386, 1.67528, 2.66029, 3.66549", \
            "0.714483, 1.03605, 1.35386, 1.67513, 2.66029, 3.66556", \
            "0.714498, 1.03606, 1.35399, 1.67525, 2.66001, 3.6655", \
            "0.714479, 1.03606, 1.35388, 1.67518, 2.66029, 3.66555", \
            "0.71451, 1.03605, 1.35397, 1.67523, 2.66029, 3.66551", \
            "0.714514, 1.03606, 1.35388, 1.67513, 2.66019, 3.66549" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "2.33599, 2.36108, 2.38299, 2.43026, 2.50307, 2.61002, 2.76804" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.565639, 0.869101, 1.17539, 1.48589, 2.43386, 3.39478", \
            "0.565668, 0.869024, 1.17535, 1.48588, 2.43385, 3.39478", \
            "0.565668, 0.869011, 1.17539, 1.48584, 2.43369, 3.39476", \
            "0.565672, 0.868953, 1.17536, 1.48588, 2.43386, 3.39486", \
            "0.565677, 0.869011, 1.17537, 1.48587, 2.43369, 3.39474", \
            "0.565724, 0.868988, 1.17537, 1.48582, 2.43384, 3.39485", \
            "0.565722, 0.869037, 1.17537, 1.48587, 2.43382, 3.39471" \
          );
        }
      }
    }
  }
  cell (sg13g2_IOPadInOut30mA) {
    area : 14400;
    pad_cell : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    pg_pin (vss) {
      pg_type : primary_ground;
      voltage_name : "vss";
    }
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (iovss) {
      pg_type : primary_ground;
      voltage_name : "iovss";
    }
    pin (c2p) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0314856;
      rise_capacitance : 0.031556;
      fall_capacitance : 0.0314152;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0289743;
      rise_capacitance : 0.0286844;
      fall_capacitance : 0.0292642;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.247724;
      rise_capacitance : 0.24771;
      fall_capacitance : 0.247737;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      max_capacitance : 10;
      max_transition : 3.5;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.64778, 2.86354, 3.0336, 3.17983, 3.54812, 3.86658", \
            "2.66994, 2.88563, 3.05531, 3.20148, 3.56954, 3.88741", \
            "2.68642, 2.90194, 3.07183, 3.21796, 3.58628, 3.90401", \
            "2.71764, 2.93325, 3.10331, 3.24957, 3.61787, 3.93616", \
            "2.75932, 2.97496, 3.14505, 3.29137, 3.6597, 3.97814", \
            "2.81105, 3.02674, 3.19683, 3.34321, 3.71185, 4.0301", \
            "2.86925, 3.08528, 3.25551, 3.40196, 3.77078, 4.08942" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.687111, 0.924392, 1.12419, 1.30887, 1.83211, 2.34559", \
            "0.686808, 0.924214, 1.12409, 1.30877, 1.8321, 2.34538", \
            "0.686462, 0.924013, 1.12395, 1.30866, 1.83202, 2.34551", \
            "0.686402, 0.923983, 1.12395, 1.30867, 1.83209, 2.34546", \
            "0.686569, 0.924091, 1.124, 1.30878, 1.83213, 2.34541", \
            "0.686752, 0.924184, 1.12408, 1.30879, 1.83214, 2.34548", \
            "0.687862, 0.924773, 1.12449, 1.30905, 1.83224, 2.34563" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.77114, 2.90011, 3.01596, 3.12387, 3.41858, 3.68697", \
            "2.79495, 2.92382, 3.0397, 3.14754, 3.44182, 3.71027", \
            "2.81521, 2.94403, 3.0599, 3.16784, 3.4623, 3.73054", \
            "2.85879, 2.98745, 3.10322, 3.21111, 3.50551, 3.77376", \
            "2.93265, 3.06119, 3.17697, 3.28487, 3.57932, 3.84783", \
            "3.04794, 3.17641, 3.29217, 3.40001, 3.69455, 3.96315", \
            "3.22206, 3.35059, 3.46637, 3.5742, 3.86862, 4.13701" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.29185, 1.37649, 1.49039, 1.61294, 1.99773, 2.40961", \
            "1.29431, 1.37858, 1.49238, 1.61473, 1.9993, 2.41096", \
            "1.29828, 1.38209, 1.49557, 1.61772, 2.00184, 2.41313", \
            "1.30663, 1.3895, 1.5024, 1.62416, 2.00741, 2.41748", \
            "1.31398, 1.39601, 1.50829, 1.62957, 2.01222, 2.42219", \
            "1.31587, 1.39758, 1.50979, 1.63102, 2.0134, 2.42294", \
            "1.30805, 1.39059, 1.50331, 1.62494, 2.00816, 2.41866" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.62403, 2.84929, 3.02254, 3.17031, 3.54035, 3.85908", \
            "2.64284, 2.868, 3.04125, 3.18889, 3.5588, 3.87735", \
            "2.65892, 2.88404, 3.05729, 3.20507, 3.57507, 3.89364", \
            "2.68818, 2.91342, 3.08688, 3.23473, 3.60475, 3.92377", \
            "2.72679, 2.95203, 3.12546, 3.27339, 3.64373, 3.96255", \
            "2.77557, 3.00087, 3.17432, 3.32223, 3.69263, 4.01125", \
            "2.83039, 3.05573, 3.22918, 3.37711, 3.74751, 4.06656" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.717013, 0.938693, 1.1326, 1.31441, 1.83429, 2.34666", \
            "0.716991, 0.938692, 1.13265, 1.31442, 1.83431, 2.34668", \
            "0.717016, 0.938708, 1.13265, 1.31436, 1.83433, 2.34672", \
            "0.716998, 0.938661, 1.13264, 1.31442, 1.83435, 2.34672", \
            "0.717022, 0.938689, 1.13263, 1.3144, 1.83438, 2.34653", \
            "0.716981, 0.938678, 1.13264, 1.31441, 1.83438, 2.34674", \
            "0.716997, 0.938723, 1.13262, 1.31441, 1.83432, 2.34667" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "2.266, 2.43234, 2.56765, 2.68789, 3.00622, 3.29657", \
            "2.28829, 2.45435, 2.58969, 2.70989, 3.02814, 3.31785", \
            "2.30374, 2.46994, 2.60527, 2.72562, 3.04353, 3.33347", \
            "2.32891, 2.49513, 2.63052, 2.75079, 3.06943, 3.3591", \
            "2.36112, 2.52755, 2.663, 2.78335, 3.10194, 3.3926", \
            "2.40048, 2.56731, 2.7029, 2.82329, 3.14202, 3.4322", \
            "2.44478, 2.61199, 2.7477, 2.86815, 3.18686, 3.47755" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.528164, 0.717398, 0.890374, 1.0572, 1.54842, 2.04062", \
            "0.528227, 0.717438, 0.890385, 1.0572, 1.54842, 2.04063", \
            "0.528237, 0.717471, 0.890407, 1.0572, 1.54842, 2.04062", \
            "0.528458, 0.717519, 0.890427, 1.05726, 1.54834, 2.04067", \
            "0.528932, 0.717809, 0.890595, 1.05734, 1.54837, 2.04067", \
            "0.529956, 0.7183, 0.890845, 1.05751, 1.54851, 2.04072", \
            "0.530939, 0.718688, 0.891089, 1.05764, 1.54859, 2.04074" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "1.88917, 1.91459, 1.93526, 1.97561, 2.02904, 2.10528, 2.21618" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.717013, 0.938693, 1.1326, 1.31441, 1.83429, 2.34666", \
            "0.716991, 0.938692, 1.13265, 1.31442, 1.83431, 2.34668", \
            "0.717016, 0.938708, 1.13265, 1.31436, 1.83433, 2.34672", \
            "0.716998, 0.938661, 1.13264, 1.31442, 1.83435, 2.34672", \
            "0.717022, 0.938689, 1.13263, 1.3144, 1.83438, 2.34653", \
            "0.716981, 0.938678, 1.13264, 1.31441, 1.83438, 2.34674", \
            "0.716997, 0.938723, 1.13262, 1.31441, 1.83432, 2.34667" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "3.07847, 3.10358, 3.12551, 3.17281, 3.24569, 3.35271, 3.51072" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.528164, 0.717398, 0.890374, 1.0572, 1.54842, 2.04062", \
            "0.528227, 0.717438, 0.890385, 1.0572, 1.54842, 2.04063", \
            "0.528237, 0.717471, 0.890407, 1.0572, 1.54842, 2.04062", \
            "0.528458, 0.717519, 0.890427, 1.05726, 1.54834, 2.04067", \
            "0.528932, 0.717809, 0.890595, 1.05734, 1.54837, 2.04067", \
            "0.529956, 0.7183, 0.890845, 1.05751, 1.54851, 2.04072", \
            "0.530939, 0.718688, 0.891089, 1.05764, 1.54859, 2.04074" \
          );
        }
      }
    }
    pin (p2c) {
      direction : output;
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      max_capacitance : 0.24;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!c2p_en";
        sdf_cond : "c2p_en == 1'b0";
        cell_rise (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.117104, 0.144999, 0.19775, 0.249514, 0.300959, 0.352277", \
            "0.117998, 0.148396, 0.203342, 0.255325, 0.306888, 0.358275", \
            "0.0974692, 0.127865, 0.183882, 0.238294, 0.292143, 0.344894", \
            "0.0823545, 0.112968, 0.168874, 0.223024, 0.276606, 0.329883", \
            "0.0362122, 0.067526, 0.123527, 0.177361, 0.230568, 0.283479", \
            "-0.0179049, 0.0141817, 0.0705221, 0.124243, 0.177256, 0.229971", \
            "-0.0773963, -0.0445123, 0.0122657, 0.0659575, 0.118846, 0.171436", \
            "-0.140846, -0.10716, -0.0498757, 0.00385292, 0.0566442, 0.109132", \
            "-0.276452, -0.241143, -0.182756, -0.128831, -0.0761038, -0.0237446", \
            "-0.408316, -0.371502, -0.311999, -0.257806, -0.205092, -0.152823", \
            "-0.545616, -0.507283, -0.446603, -0.392093, -0.339335, -0.287134" \
          );
        }
        rise_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0825267, 0.133872, 0.238832, 0.34493, 0.451528, 0.558206", \
            "0.0908245, 0.142124, 0.245618, 0.350483, 0.455924, 0.561795", \
            "0.0958398, 0.147707, 0.253948, 0.358744, 0.46387, 0.569608", \
            "0.0986371, 0.149798, 0.254924, 0.361368, 0.466526, 0.572232", \
            "0.105664, 0.155379, 0.258227, 0.36349, 0.470028, 0.576858", \
            "0.112526, 0.161097, 0.262112, 0.36614, 0.471574, 0.578123", \
            "0.119238, 0.166867, 0.266234, 0.369153, 0.473861, 0.579533", \
            "0.125765, 0.172586, 0.270571, 0.372358, 0.476351, 0.581417", \
            "0.138648, 0.184073, 0.279228, 0.379202, 0.481725, 0.585828", \
            "0.150057, 0.194447, 0.287403, 0.38569, 0.487035, 0.590169", \
            "0.161154, 0.204787, 0.295825, 0.392405, 0.492629, 0.594592" \
          );
        }
        cell_fall (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.646987, 0.690136, 0.754465, 0.807427, 0.855497, 0.900865", \
            "0.6786, 0.721745, 0.786027, 0.838985, 0.887019, 0.932529", \
            "0.785816, 0.828947, 0.893236, 0.946225, 0.994328, 1.03986", \
            "0.845432, 0.88856, 0.952844, 1.00583, 1.05395, 1.09951", \
            "1.00021, 1.04334, 1.10761, 1.1606, 1.20873, 1.25431", \
            "1.15869, 1.20181, 1.26608, 1.31906, 1.36719, 1.41278", \
            "1.31885, 1.36196, 1.42622, 1.4792, 1.52733, 1.57292", \
            "1.47994, 1.52304, 1.58729, 1.64026, 1.68838, 1.73398", \
            "1.80364, 1.84673, 1.91094, 1.96389, 2.01201, 2.05761", \
            "2.10135, 2.14441, 2.2086, 2.26154, 2.30965, 2.35525", \
            "2.39953, 2.44257, 2.50672, 2.55964, 2.60775, 2.65335" \
          );
        }
        fall_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.193696, 0.231539, 0.299869, 0.367707, 0.436833, 0.507351", \
            "0.193676, 0.231461, 0.29994, 0.367746, 0.436912, 0.507457", \
            "0.193593, 0.231432, 0.299836, 0.367701, 0.436716, 0.507485", \
            "0.193554, 0.231398, 0.299823, 0.367647, 0.436752, 0.507516", \
            "0.193534, 0.231376, 0.299878, 0.367755, 0.436876, 0.507492", \
            "0.1935, 0.231362, 0.299847, 0.367799, 0.436985, 0.507622", \
            "0.193504, 0.231392, 0.299947, 0.367837, 0.436926, 0.507582", \
            "0.193512, 0.231381, 0.300001, 0.367898, 0.436984, 0.507449", \
            "0.193602, 0.231523, 0.300071, 0.368034, 0.437227, 0.507628", \
            "0.193681, 0.231694, 0.300344, 0.368307, 0.437454, 0.508024", \
            "0.194043, 0.232088, 0.30073, 0.368569, 0.437594, 0.508261" \
          );
        }
      }
    }
  }
}
