/* Test case of check-views on the ring: sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA
   of the CI build of 2026-12-21 at fast_1p32V_3p6V_m40C, without power groups. */
library (ilpadcorner_fast_1p32V_3p6V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions (fast_1p32V_3p6V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast_1p32V_3p6V_m40C;
  voltage_map (vdd, 1.32);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.6);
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
      capacitance : 0.0350795;
      rise_capacitance : 0.0351764;
      fall_capacitance : 0.0349826;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0320954;
      rise_capacitance : 0.0318067;
      fall_capacitance : 0.0323841;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.151964;
      rise_capacitance : 0.151964;
      fall_capacitance : 0.151964;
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
            "0.967774, 1.08332, 1.17785, 1.2635, 1.50154, 1.73039", \
            "0.982703, 1.09812, 1.19256, 1.27819, 1.51611, 1.74502", \
            "0.991546, 1.10686, 1.20131, 1.28708, 1.52465, 1.75328", \
            "1.00507, 1.12033, 1.21476, 1.3004, 1.53822, 1.76683", \
            "1.02104, 1.13645, 1.23075, 1.31637, 1.55408, 1.78265", \
            "1.03869, 1.15416, 1.24858, 1.33423, 1.57201, 1.80052", \
            "1.05231, 1.16822, 1.26286, 1.34866, 1.58686, 1.81539" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.345371, 0.496118, 0.638965, 0.782103, 1.22124, 1.67113", \
            "0.345026, 0.495968, 0.63887, 0.782055, 1.22119, 1.67108", \
            "0.344935, 0.495891, 0.638806, 0.782017, 1.22119, 1.67111", \
            "0.344741, 0.495786, 0.638773, 0.782036, 1.22118, 1.67111", \
            "0.34473, 0.495822, 0.638757, 0.781982, 1.22117, 1.67097", \
            "0.345124, 0.496055, 0.638914, 0.782068, 1.22115, 1.67111", \
            "0.346291, 0.496545, 0.639114, 0.782227, 1.22121, 1.67112" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.736608, 0.824298, 0.902907, 0.976806, 1.18989, 1.40555", \
            "0.755943, 0.843617, 0.922186, 0.996024, 1.20859, 1.42405", \
            "0.771106, 0.858781, 0.93738, 1.01122, 1.22368, 1.43872", \
            "0.799861, 0.887528, 0.966152, 1.03996, 1.25234, 1.46718", \
            "0.842679, 0.930354, 1.00898, 1.08281, 1.29532, 1.5101", \
            "0.910482, 0.998151, 1.07678, 1.15068, 1.36361, 1.57888", \
            "1.02565, 1.11332, 1.19196, 1.266, 1.48007, 1.69651" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.405594, 0.51255, 0.627054, 0.749854, 1.14634, 1.56045", \
            "0.410009, 0.516329, 0.630355, 0.752811, 1.14857, 1.56196", \
            "0.412562, 0.518589, 0.632339, 0.75455, 1.14968, 1.56301", \
            "0.414265, 0.52006, 0.633586, 0.755666, 1.15069, 1.56382", \
            "0.413432, 0.51935, 0.633018, 0.755084, 1.15023, 1.56348", \
            "0.408693, 0.515248, 0.629375, 0.751973, 1.14782, 1.56162", \
            "0.395381, 0.503741, 0.619399, 0.743243, 1.14144, 1.55653" \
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
            "0.961169, 1.07873, 1.17378, 1.25972, 1.49796, 1.72693", \
            "0.977528, 1.09497, 1.19003, 1.27588, 1.51414, 1.74318", \
            "0.987232, 1.10475, 1.19976, 1.28574, 1.52361, 1.75258", \
            "1.00281, 1.12039, 1.21544, 1.30135, 1.53948, 1.76828", \
            "1.02229, 1.13996, 1.23514, 1.32102, 1.55911, 1.78768", \
            "1.0452, 1.16284, 1.25795, 1.34391, 1.58232, 1.81115", \
            "1.06873, 1.18636, 1.28146, 1.36743, 1.60571, 1.83497" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.351725, 0.498563, 0.640175, 0.782848, 1.22145, 1.67112", \
            "0.35175, 0.498531, 0.640181, 0.782848, 1.22145, 1.67111", \
            "0.351709, 0.498562, 0.640163, 0.782799, 1.22139, 1.67112", \
            "0.351746, 0.498537, 0.640181, 0.782805, 1.2214, 1.67122", \
            "0.351752, 0.498535, 0.640181, 0.782828, 1.22138, 1.67115", \
            "0.351703, 0.498573, 0.640163, 0.782805, 1.22144, 1.67113", \
            "0.351752, 0.49855, 0.640186, 0.782773, 1.22138, 1.6712" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.614456, 0.710086, 0.795054, 0.876017, 1.11094, 1.34236", \
            "0.629229, 0.724801, 0.809659, 0.890537, 1.12545, 1.35694", \
            "0.63683, 0.73248, 0.817385, 0.898148, 1.133, 1.36437", \
            "0.648479, 0.744188, 0.829217, 0.910278, 1.14499, 1.37631", \
            "0.6624, 0.758083, 0.843098, 0.924135, 1.15904, 1.39049", \
            "0.677312, 0.772977, 0.857989, 0.939015, 1.174, 1.40536", \
            "0.687568, 0.783216, 0.868221, 0.949187, 1.18421, 1.41565" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.243319, 0.381049, 0.518926, 0.658316, 1.08398, 1.51562", \
            "0.243275, 0.381048, 0.518889, 0.658315, 1.08391, 1.51557", \
            "0.243289, 0.381037, 0.518875, 0.658291, 1.08399, 1.51568", \
            "0.243308, 0.381042, 0.518885, 0.658323, 1.084, 1.51561", \
            "0.243278, 0.381076, 0.518923, 0.658313, 1.08398, 1.51557", \
            "0.243327, 0.381044, 0.518818, 0.658302, 1.08398, 1.51559", \
            "0.243303, 0.381055, 0.518886, 0.658351, 1.08397, 1.51565" \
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
            "0.646751, 0.667071, 0.679303, 0.699057, 0.727497, 0.770275, 0.835828" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.351725, 0.498563, 0.640175, 0.782848, 1.22145, 1.67112", \
            "0.35175, 0.498531, 0.640181, 0.782848, 1.22145, 1.67111", \
            "0.351709, 0.498562, 0.640163, 0.782799, 1.22139, 1.67112", \
            "0.351746, 0.498537, 0.640181, 0.782805, 1.2214, 1.67122", \
            "0.351752, 0.498535, 0.640181, 0.782828, 1.22138, 1.67115", \
            "0.351703, 0.498573, 0.640163, 0.782805, 1.22144, 1.67113", \
            "0.351752, 0.49855, 0.640186, 0.782773, 1.22138, 1.6712" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "0.75655, 0.779075, 0.795042, 0.822251, 0.860379, 0.919268, 1.01528" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.243319, 0.381049, 0.518926, 0.658316, 1.08398, 1.51562", \
            "0.243275, 0.381048, 0.518889, 0.658315, 1.08391, 1.51557", \
            "0.243289, 0.381037, 0.518875, 0.658291, 1.08399, 1.51568", \
            "0.243308, 0.381042, 0.518885, 0.658323, 1.084, 1.51561", \
            "0.243278, 0.381076, 0.518923, 0.658313, 1.08398, 1.51557", \
            "0.243327, 0.381044, 0.518818, 0.658302, 1.08398, 1.51559", \
            "0.243303, 0.381055, 0.518886, 0.658351, 1.08397, 1.51565" \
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
      capacitance : 0.0350802;
      rise_capacitance : 0.0351968;
      fall_capacitance : 0.0349636;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0321028;
      rise_capacitance : 0.031819;
      fall_capacitance : 0.0323867;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.226252;
      rise_capacitance : 0.226246;
      fall_capacitance : 0.226258;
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
            "1.12555, 1.23275, 1.31785, 1.39071, 1.57125, 1.72329", \
            "1.14101, 1.24789, 1.33282, 1.40562, 1.58593, 1.7379", \
            "1.14997, 1.25682, 1.34166, 1.41448, 1.59483, 1.74669", \
            "1.16366, 1.27042, 1.35526, 1.42793, 1.60828, 1.76018", \
            "1.17967, 1.28639, 1.37126, 1.44405, 1.6242, 1.77623", \
            "1.19677, 1.30381, 1.3888, 1.46161, 1.64197, 1.79392", \
            "1.2088, 1.31677, 1.40221, 1.4753, 1.65614, 1.80828" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.3359, 0.461326, 0.56189, 0.650779, 0.890883, 1.11983", \
            "0.335089, 0.460671, 0.561385, 0.650437, 0.890697, 1.1197", \
            "0.334846, 0.460472, 0.561232, 0.650324, 0.890637, 1.1196", \
            "0.334515, 0.460187, 0.56101, 0.650152, 0.890548, 1.11951", \
            "0.334402, 0.46011, 0.560992, 0.650121, 0.890544, 1.1196", \
            "0.335349, 0.460886, 0.561563, 0.650575, 0.890771, 1.11976", \
            "0.337856, 0.462919, 0.563063, 0.651675, 0.891331, 1.12002" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.930202, 0.990176, 1.04445, 1.09519, 1.23405, 1.36035", \
            "0.949745, 1.00963, 1.06387, 1.11459, 1.25343, 1.37965", \
            "0.965024, 1.02485, 1.07908, 1.1298, 1.26869, 1.39495", \
            "0.993885, 1.05366, 1.10786, 1.15858, 1.29748, 1.42379", \
            "1.03668, 1.09643, 1.15063, 1.20136, 1.34027, 1.46661", \
            "1.1043, 1.16411, 1.21834, 1.26906, 1.40798, 1.53433", \
            "1.21868, 1.2787, 1.333, 1.38374, 1.5226, 1.64892" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.66263, 0.692329, 0.73979, 0.792869, 0.960413, 1.1373", \
            "0.668469, 0.697615, 0.744625, 0.797417, 0.964454, 1.14095", \
            "0.671843, 0.700672, 0.747428, 0.800055, 0.966872, 1.14304", \
            "0.674074, 0.702665, 0.749237, 0.801764, 0.968402, 1.14447", \
            "0.673091, 0.701711, 0.748383, 0.800951, 0.967661, 1.14371", \
            "0.666991, 0.696143, 0.743207, 0.796077, 0.963341, 1.13989", \
            "0.649497, 0.680252, 0.72862, 0.782311, 0.951087, 1.129" \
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
            "1.10055, 1.21829, 1.30755, 1.38255, 1.56564, 1.71857", \
            "1.11687, 1.23472, 1.3238, 1.39884, 1.5819, 1.73482", \
            "1.12652, 1.24436, 1.33361, 1.40854, 1.59162, 1.74442", \
            "1.14209, 1.25995, 1.34926, 1.42423, 1.6073, 1.76024", \
            "1.16156, 1.27942, 1.36873, 1.44378, 1.62696, 1.77982", \
            "1.18446, 1.30232, 1.39161, 1.46666, 1.64989, 1.80276", \
            "1.20799, 1.32585, 1.41513, 1.49017, 1.67334, 1.82635" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.36954, 0.481227, 0.574861, 0.659907, 0.894906, 1.12196", \
            "0.36954, 0.481251, 0.574848, 0.659901, 0.894919, 1.12204", \
            "0.369537, 0.481248, 0.574836, 0.659904, 0.894933, 1.12204", \
            "0.369539, 0.481244, 0.574852, 0.659912, 0.894888, 1.12203", \
            "0.369534, 0.481242, 0.57484, 0.659907, 0.894894, 1.12203", \
            "0.369533, 0.481242, 0.574861, 0.659911, 0.894903, 1.12198", \
            "0.369531, 0.481246, 0.57486, 0.659876, 0.894847, 1.12202" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.655583, 0.733908, 0.797392, 0.853595, 1.00171, 1.13607", \
            "0.670337, 0.748676, 0.812086, 0.868263, 1.01624, 1.15051", \
            "0.677929, 0.75629, 0.819808, 0.87606, 1.02401, 1.15814", \
            "0.68956, 0.767933, 0.831453, 0.887707, 1.03595, 1.17019", \
            "0.703461, 0.781837, 0.845343, 0.901593, 1.04979, 1.18427", \
            "0.718351, 0.796737, 0.860239, 0.916476, 1.06466, 1.19906", \
            "0.728601, 0.806985, 0.870489, 0.926708, 1.07489, 1.20927" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.229633, 0.31564, 0.393527, 0.468265, 0.687472, 0.907112", \
            "0.229637, 0.315646, 0.393537, 0.468254, 0.687516, 0.907144", \
            "0.229701, 0.315671, 0.393521, 0.468263, 0.687548, 0.907115", \
            "0.229726, 0.315676, 0.393543, 0.468271, 0.687545, 0.907169", \
            "0.229747, 0.315698, 0.39353, 0.468281, 0.687525, 0.907164", \
            "0.229735, 0.31569, 0.393563, 0.468266, 0.687451, 0.907145", \
            "0.229795, 0.315708, 0.39356, 0.468252, 0.687472, 0.907142" \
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
            "0.782659, 0.802943, 0.815065, 0.834852, 0.863309, 0.906101, 0.971647" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.36954, 0.481227, 0.574861, 0.659907, 0.894906, 1.12196", \
            "0.36954, 0.481251, 0.574848, 0.659901, 0.894919, 1.12204", \
            "0.369537, 0.481248, 0.574836, 0.659904, 0.894933, 1.12204", \
            "0.369539, 0.481244, 0.574852, 0.659912, 0.894888, 1.12203", \
            "0.369534, 0.481242, 0.57484, 0.659907, 0.894894, 1.12203", \
            "0.369533, 0.481242, 0.574861, 0.659911, 0.894903, 1.12198", \
            "0.369531, 0.481246, 0.57486, 0.659876, 0.894847, 1.12202" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "1.12506, 1.14759, 1.16364, 1.19081, 1.22894, 1.2878, 1.38366" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.229633, 0.31564, 0.393527, 0.468265, 0.687472, 0.907112", \
            "0.229637, 0.315646, 0.393537, 0.468254, 0.687516, 0.907144", \
            "0.229701, 0.315671, 0.393521, 0.468263, 0.687548, 0.907115", \
            "0.229726, 0.315676, 0.393543, 0.468271, 0.687545, 0.907169", \
            "0.229747, 0.315698, 0.39353, 0.468281, 0.687525, 0.907164", \
            "0.229735, 0.31569, 0.393563, 0.468266, 0.687451, 0.907145", \
            "0.229795, 0.315708, 0.39356, 0.468252, 0.687472, 0.907142" \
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
            "0.0449317, 0.0570769, 0.0796887, 0.101006, 0.121638, 0.142065", \
            "0.0232996, 0.0354564, 0.0576451, 0.0791342, 0.100398, 0.12152", \
            "-0.0335635, -0.0209628, 0.00122767, 0.0224477, 0.0434489, 0.0643395", \
            "-0.0654849, -0.0526087, -0.0303179, -0.00913974, 0.0117896, 0.0326109", \
            "-0.150958, -0.137331, -0.11466, -0.0935099, -0.0727081, -0.0519894", \
            "-0.24169, -0.227288, -0.204121, -0.182923, -0.162186, -0.141547", \
            "-0.335885, -0.320722, -0.296964, -0.275661, -0.254968, -0.234403", \
            "-0.432595, -0.416703, -0.392298, -0.370857, -0.350155, -0.32965", \
            "-0.631449, -0.614232, -0.588436, -0.56658, -0.545844, -0.525405", \
            "-0.818383, -0.800097, -0.772981, -0.750623, -0.729755, -0.709354", \
            "-1.00859, -0.989361, -0.960947, -0.937998, -0.916942, -0.896524" \
          );
        }
        rise_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0380215, 0.0600844, 0.103309, 0.14687, 0.190764, 0.234748", \
            "0.0406133, 0.0615688, 0.105043, 0.149542, 0.193499, 0.237473", \
            "0.046114, 0.0658086, 0.107445, 0.150612, 0.194503, 0.238722", \
            "0.0487554, 0.0680693, 0.108919, 0.151636, 0.195166, 0.239093", \
            "0.0550379, 0.0736047, 0.112944, 0.154495, 0.197234, 0.240662", \
            "0.0608984, 0.0790525, 0.117097, 0.1577, 0.199659, 0.242538", \
            "0.0664018, 0.0843201, 0.121325, 0.160997, 0.202319, 0.244625", \
            "0.0715698, 0.0894587, 0.125576, 0.164384, 0.205096, 0.246953", \
            "0.0811104, 0.0992534, 0.134039, 0.171471, 0.210852, 0.25185", \
            "0.0892002, 0.107686, 0.141767, 0.178034, 0.216588, 0.256488", \
            "0.096734, 0.115722, 0.149345, 0.184658, 0.222271, 0.261492" \
          );
        }
        cell_fall (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.287848, 0.305377, 0.332107, 0.35419, 0.374197, 0.393105", \
            "0.342224, 0.359727, 0.386433, 0.408513, 0.42854, 0.447469", \
            "0.464854, 0.482335, 0.509011, 0.531078, 0.551108, 0.570046", \
            "0.528028, 0.545499, 0.572164, 0.594229, 0.614255, 0.633196", \
            "0.687667, 0.705128, 0.731769, 0.753818, 0.773841, 0.792784", \
            "0.848351, 0.865792, 0.892406, 0.914444, 0.934462, 0.953409", \
            "1.00939, 1.02678, 1.05336, 1.07538, 1.09539, 1.11433", \
            "1.17019, 1.18754, 1.21409, 1.2361, 1.2561, 1.27503", \
            "1.48678, 1.5051, 1.53253, 1.5548, 1.57488, 1.59383", \
            "1.76977, 1.78902, 1.818, 1.8413, 1.862, 1.88123", \
            "2.04788, 2.06794, 2.0982, 2.12227, 2.14347, 2.16317" \
          );
        }
        fall_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0794443, 0.096607, 0.12744, 0.157547, 0.188145, 0.2192", \
            "0.0791941, 0.0963664, 0.127201, 0.157374, 0.187997, 0.219025", \
            "0.0789608, 0.0961415, 0.127023, 0.157269, 0.187777, 0.218982", \
            "0.0789257, 0.0961002, 0.127016, 0.157229, 0.187861, 0.218967", \
            "0.0788704, 0.096095, 0.127016, 0.157249, 0.187866, 0.218922", \
            "0.0789144, 0.096189, 0.127122, 0.157292, 0.187945, 0.219036", \
            "0.0794029, 0.0966255, 0.127562, 0.157735, 0.188311, 0.219202", \
            "0.0820191, 0.0986833, 0.129035, 0.158804, 0.189156, 0.219955", \
            "0.0933922, 0.109104, 0.137715, 0.166099, 0.195211, 0.225225", \
            "0.104097, 0.120038, 0.148201, 0.175711, 0.203868, 0.232995", \
            "0.114142, 0.130154, 0.158341, 0.185539, 0.212968, 0.241455" \
          );
        }
      }
    }
  }
}
