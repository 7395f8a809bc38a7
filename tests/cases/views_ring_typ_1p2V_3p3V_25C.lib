/* Test case of check-views on the ring: sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA
   of the CI build of 2026-12-21 at typ_1p2V_3p3V_25C, without power groups. */
library (ilpadcorner_typ_1p2V_3p3V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p2V_3p3V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p2V_3p3V_25C;
  voltage_map (vdd, 1.2);
  voltage_map (vss, 0);
  voltage_map (iovdd, 3.3);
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
      capacitance : 0.0331743;
      rise_capacitance : 0.0332871;
      fall_capacitance : 0.0330615;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.0304891;
      rise_capacitance : 0.0302115;
      fall_capacitance : 0.0307667;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : output;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.159664;
      rise_capacitance : 0.159683;
      fall_capacitance : 0.159645;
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
            "1.38206, 1.53981, 1.67078, 1.79116, 2.12919, 2.45682", \
            "1.40151, 1.55915, 1.69, 1.81028, 2.14808, 2.47574", \
            "1.41523, 1.57292, 1.70394, 1.82418, 2.16201, 2.48945", \
            "1.43774, 1.59545, 1.72651, 1.8467, 2.1847, 2.51228", \
            "1.46565, 1.62332, 1.75445, 1.87486, 2.21259, 2.54014", \
            "1.49833, 1.656, 1.78713, 1.90753, 2.24552, 2.57291", \
            "1.53271, 1.69058, 1.82177, 1.94219, 2.28045, 2.60829" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.470787, 0.682511, 0.887979, 1.09499, 1.72981, 2.37859", \
            "0.470558, 0.682433, 0.88794, 1.09498, 1.72982, 2.37861", \
            "0.470504, 0.682412, 0.887928, 1.09499, 1.72981, 2.37854", \
            "0.470452, 0.682389, 0.887945, 1.09498, 1.7298, 2.37857", \
            "0.470378, 0.682361, 0.887933, 1.09498, 1.72981, 2.37859", \
            "0.470452, 0.682383, 0.887912, 1.09501, 1.7298, 2.37856", \
            "0.47101, 0.682621, 0.888063, 1.09508, 1.72982, 2.37861" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.20084, 1.32245, 1.4317, 1.53483, 1.83442, 2.138", \
            "1.22262, 1.34426, 1.45349, 1.55657, 1.85569, 2.15896", \
            "1.24073, 1.36239, 1.47162, 1.57466, 1.87361, 2.17653", \
            "1.27796, 1.39961, 1.50883, 1.61184, 1.9105, 2.21307", \
            "1.33573, 1.45736, 1.56658, 1.66956, 1.96808, 2.27058", \
            "1.42249, 1.5441, 1.65331, 1.7563, 2.05502, 2.35783", \
            "1.55818, 1.67981, 1.78904, 1.89214, 2.19157, 2.49521" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.545995, 0.700121, 0.865656, 1.04293, 1.60972, 2.19885", \
            "0.549144, 0.702826, 0.867931, 1.04496, 1.61115, 2.19996", \
            "0.552461, 0.70568, 0.870434, 1.0471, 1.61274, 2.20119", \
            "0.556876, 0.709444, 0.873629, 1.04995, 1.6149, 2.20277", \
            "0.55861, 0.710943, 0.874951, 1.05104, 1.61572, 2.20342", \
            "0.556504, 0.709199, 0.873421, 1.04976, 1.61471, 2.20258", \
            "0.547579, 0.701505, 0.866809, 1.04397, 1.61051, 2.19933" \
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
            "1.37504, 1.53436, 1.66578, 1.78624, 2.12434, 2.452", \
            "1.39419, 1.55337, 1.68481, 1.80524, 2.14319, 2.47075", \
            "1.408, 1.56738, 1.69886, 1.8193, 2.15735, 2.48485", \
            "1.43015, 1.58948, 1.72108, 1.84148, 2.1796, 2.50726", \
            "1.45833, 1.61766, 1.74924, 1.86979, 2.20783, 2.53541", \
            "1.49219, 1.65152, 1.78309, 1.90365, 2.24198, 2.56959", \
            "1.52721, 1.68655, 1.81811, 1.93866, 2.27706, 2.60473" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.47568, 0.684301, 0.888894, 1.09555, 1.72999, 2.37867", \
            "0.475662, 0.68431, 0.888856, 1.09556, 1.72999, 2.37864", \
            "0.475679, 0.684302, 0.888897, 1.09555, 1.72999, 2.37866", \
            "0.47568, 0.684273, 0.888884, 1.09553, 1.72997, 2.37868", \
            "0.475676, 0.684308, 0.888868, 1.09551, 1.72999, 2.37867", \
            "0.475683, 0.684279, 0.888889, 1.09551, 1.73, 2.37864", \
            "0.475669, 0.684271, 0.888884, 1.09555, 1.72997, 2.37865" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.04891, 1.18245, 1.30107, 1.41408, 1.74175, 2.06433", \
            "1.06799, 1.20147, 1.31993, 1.43274, 1.76047, 2.08269", \
            "1.07916, 1.21269, 1.33136, 1.44415, 1.7713, 2.09391", \
            "1.09674, 1.23026, 1.34891, 1.46198, 1.78965, 2.11174", \
            "1.11843, 1.25195, 1.3706, 1.48366, 1.81165, 2.13453", \
            "1.14436, 1.27788, 1.39651, 1.50951, 1.83748, 2.16", \
            "1.17073, 1.30424, 1.42286, 1.53586, 1.86364, 2.18598" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.351389, 0.545557, 0.740336, 0.937382, 1.53897, 2.14912", \
            "0.351386, 0.545563, 0.740338, 0.937438, 1.53897, 2.14914", \
            "0.351396, 0.545581, 0.740324, 0.937438, 1.53905, 2.14915", \
            "0.351431, 0.545575, 0.740327, 0.937416, 1.53903, 2.14903", \
            "0.351446, 0.545594, 0.74034, 0.937444, 1.53903, 2.14914", \
            "0.351452, 0.545579, 0.74032, 0.937407, 1.53905, 2.1491", \
            "0.351414, 0.545577, 0.740325, 0.937359, 1.53904, 2.14909" \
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
            "0.926572, 0.95079, 0.96821, 0.996339, 1.03516, 1.09176, 1.1759" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.47568, 0.684301, 0.888894, 1.09555, 1.72999, 2.37867", \
            "0.475662, 0.68431, 0.888856, 1.09556, 1.72999, 2.37864", \
            "0.475679, 0.684302, 0.888897, 1.09555, 1.72999, 2.37866", \
            "0.47568, 0.684273, 0.888884, 1.09553, 1.72997, 2.37868", \
            "0.475676, 0.684308, 0.888868, 1.09551, 1.72999, 2.37867", \
            "0.475683, 0.684279, 0.888889, 1.09551, 1.73, 2.37864", \
            "0.475669, 0.684271, 0.888884, 1.09555, 1.72997, 2.37865" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "1.20041, 1.22506, 1.24556, 1.28388, 1.3382, 1.41656, 1.53859" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.351389, 0.545557, 0.740336, 0.937382, 1.53897, 2.14912", \
            "0.351386, 0.545563, 0.740338, 0.937438, 1.53897, 2.14914", \
            "0.351396, 0.545581, 0.740324, 0.937438, 1.53905, 2.14915", \
            "0.351431, 0.545575, 0.740327, 0.937416, 1.53903, 2.14903", \
            "0.351446, 0.545594, 0.74034, 0.937444, 1.53903, 2.14914", \
            "0.351452, 0.545579, 0.74032, 0.937407, 1.53905, 2.1491", \
            "0.351414, 0.545577, 0.740325, 0.937359, 1.53904, 2.14909" \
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
      capacitance : 0.0331623;
      rise_capacitance : 0.0332932;
      fall_capacitance : 0.0330313;
      max_transition : 2.5;
    }
    pin (c2p_en) {
      direction : input;
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 0.030486;
      rise_capacitance : 0.0302179;
      fall_capacitance : 0.0307542;
      max_transition : 2.5;
    }
    pin (pad) {
      direction : inout;
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.236014;
      rise_capacitance : 0.236015;
      fall_capacitance : 0.236014;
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
            "1.57748, 1.72325, 1.83814, 1.9366, 2.1824, 2.39261", \
            "1.5973, 1.7428, 1.85759, 1.95592, 2.20163, 2.41167", \
            "1.6111, 1.75659, 1.87138, 1.96973, 2.21545, 2.42558", \
            "1.63371, 1.77913, 1.89389, 1.9923, 2.238, 2.44814", \
            "1.66172, 1.80708, 1.9218, 2.0202, 2.26607, 2.47619", \
            "1.6943, 1.83971, 1.95445, 2.05286, 2.29876, 2.50914", \
            "1.72774, 1.87372, 1.9887, 2.08724, 2.3333, 2.54369" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.459533, 0.62313, 0.757287, 0.879013, 1.21796, 1.54779", \
            "0.458871, 0.622688, 0.757002, 0.878794, 1.21784, 1.54774", \
            "0.458661, 0.622574, 0.756899, 0.878736, 1.2178, 1.54772", \
            "0.458511, 0.622472, 0.756828, 0.87867, 1.2178, 1.54775", \
            "0.458327, 0.622332, 0.756762, 0.878619, 1.21778, 1.54774", \
            "0.458514, 0.622442, 0.756824, 0.878657, 1.21778, 1.54771", \
            "0.460269, 0.623597, 0.757606, 0.879225, 1.21804, 1.54785" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.46181, 1.54759, 1.62406, 1.695, 1.88812, 2.06364", \
            "1.48437, 1.56977, 1.64605, 1.71689, 1.90997, 2.08543", \
            "1.50313, 1.58818, 1.66434, 1.73515, 1.92823, 2.1038", \
            "1.5414, 1.62587, 1.70181, 1.77253, 1.96558, 2.14114", \
            "1.60007, 1.68402, 1.75975, 1.83039, 2.02339, 2.19901", \
            "1.68715, 1.77086, 1.84649, 1.91708, 2.11002, 2.28563", \
            "1.82252, 1.90632, 1.98199, 2.0526, 2.2455, 2.42104" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.872247, 0.923751, 0.995012, 1.07206, 1.31285, 1.56796", \
            "0.877881, 0.92808, 0.998743, 1.07546, 1.31574, 1.57054", \
            "0.883304, 0.932439, 1.00255, 1.07901, 1.31885, 1.57328", \
            "0.890829, 0.938341, 1.00764, 1.08366, 1.32293, 1.57675", \
            "0.894713, 0.941016, 1.00981, 1.08559, 1.32456, 1.57826", \
            "0.892797, 0.938831, 1.00765, 1.08351, 1.3227, 1.57656", \
            "0.880908, 0.92803, 0.997689, 1.0741, 1.31437, 1.56926" \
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
            "1.55674, 1.71109, 1.82914, 1.92913, 2.17661, 2.38736", \
            "1.57587, 1.73028, 1.84825, 1.94815, 2.19558, 2.40628", \
            "1.58965, 1.74409, 1.86215, 1.96219, 2.20967, 2.42045", \
            "1.61181, 1.76624, 1.88429, 1.9843, 2.23194, 2.4426", \
            "1.63998, 1.79442, 1.91247, 2.01247, 2.26015, 2.47092", \
            "1.67381, 1.82827, 1.94632, 2.04632, 2.29401, 2.5049", \
            "1.70883, 1.86329, 1.98134, 2.08134, 2.32902, 2.53989" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.487081, 0.637234, 0.765822, 0.884704, 1.22022, 1.54901", \
            "0.4871, 0.637257, 0.765823, 0.884691, 1.22026, 1.54901", \
            "0.487068, 0.63725, 0.765819, 0.884676, 1.22024, 1.54903", \
            "0.487075, 0.637254, 0.765819, 0.884676, 1.22025, 1.54905", \
            "0.487074, 0.637255, 0.765832, 0.884683, 1.22021, 1.549", \
            "0.487085, 0.637256, 0.765832, 0.884712, 1.22028, 1.54902", \
            "0.487078, 0.637256, 0.765833, 0.884713, 1.22027, 1.54899" \
          );
        }
        cell_fall (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "1.11505, 1.22341, 1.31167, 1.38996, 1.59664, 1.78445", \
            "1.13411, 1.24252, 1.33073, 1.4089, 1.61549, 1.80282", \
            "1.14528, 1.25368, 1.3419, 1.42018, 1.62694, 1.81442", \
            "1.16284, 1.27124, 1.35946, 1.43775, 1.64451, 1.83244", \
            "1.18426, 1.29276, 1.38103, 1.45935, 1.66615, 1.8541", \
            "1.20925, 1.31821, 1.40665, 1.48504, 1.69193, 1.87976", \
            "1.235, 1.34429, 1.43284, 1.51128, 1.71822, 1.90604" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.329956, 0.452097, 0.562615, 0.668617, 0.979581, 1.29087", \
            "0.329934, 0.452069, 0.562589, 0.668617, 0.979565, 1.29088", \
            "0.329928, 0.452081, 0.562562, 0.668602, 0.979567, 1.29082", \
            "0.329987, 0.452091, 0.562574, 0.668598, 0.979536, 1.29082", \
            "0.330346, 0.452319, 0.562726, 0.668665, 0.979589, 1.29087", \
            "0.331555, 0.452903, 0.563036, 0.668919, 0.979664, 1.29092", \
            "0.332306, 0.453252, 0.56325, 0.66906, 0.97971, 1.29093" \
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
            "1.08955, 1.11371, 1.13113, 1.15928, 1.19806, 1.25468, 1.33884" \
          );
        }
        rise_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.487081, 0.637234, 0.765822, 0.884704, 1.22022, 1.54901", \
            "0.4871, 0.637257, 0.765823, 0.884691, 1.22026, 1.54901", \
            "0.487068, 0.63725, 0.765819, 0.884676, 1.22024, 1.54903", \
            "0.487075, 0.637254, 0.765819, 0.884676, 1.22025, 1.54905", \
            "0.487074, 0.637255, 0.765832, 0.884683, 1.22021, 1.549", \
            "0.487085, 0.637256, 0.765832, 0.884712, 1.22028, 1.54902", \
            "0.487078, 0.637256, 0.765833, 0.884713, 1.22027, 1.54899" \
          );
        }
        cell_fall (delay_template_7x1) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          values ( \
            "1.70025, 1.72491, 1.74542, 1.78374, 1.83807, 1.91639, 2.03842" \
          );
        }
        fall_transition (delay_template_7x6_16) {
          index_1 ("0.02, 0.1, 0.17, 0.33, 0.64, 1.26, 2.5");
          index_2 ("1, 2, 3, 4, 7, 10");
          values ( \
            "0.329956, 0.452097, 0.562615, 0.668617, 0.979581, 1.29087", \
            "0.329934, 0.452069, 0.562589, 0.668617, 0.979565, 1.29088", \
            "0.329928, 0.452081, 0.562562, 0.668602, 0.979567, 1.29082", \
            "0.329987, 0.452091, 0.562574, 0.668598, 0.979536, 1.29082", \
            "0.330346, 0.452319, 0.562726, 0.668665, 0.979589, 1.29087", \
            "0.331555, 0.452903, 0.563036, 0.668919, 0.979664, 1.29092", \
            "0.332306, 0.453252, 0.56325, 0.66906, 0.97971, 1.29093" \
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
            "0.0738337, 0.0926861, 0.126361, 0.158924, 0.191224, 0.22342", \
            "0.061472, 0.0803594, 0.115508, 0.149757, 0.18302, 0.215382", \
            "0.0217521, 0.0409478, 0.0757776, 0.109458, 0.142801, 0.175969", \
            "-0.00216116, 0.0172759, 0.0521353, 0.0857089, 0.118934, 0.151984", \
            "-0.0686945, -0.0485848, -0.0134729, 0.0199796, 0.0530237, 0.0858957", \
            "-0.141576, -0.120747, -0.0852602, -0.0518325, -0.0188902, 0.0138687", \
            "-0.218692, -0.197116, -0.161185, -0.127722, -0.0948461, -0.0621718", \
            "-0.298918, -0.276579, -0.240149, -0.206611, -0.173786, -0.141163", \
            "-0.466182, -0.442304, -0.404749, -0.37098, -0.338188, -0.305673", \
            "-0.625395, -0.600126, -0.561422, -0.527361, -0.494544, -0.462092", \
            "-0.788817, -0.762206, -0.722268, -0.687841, -0.654961, -0.622563" \
          );
        }
        rise_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.0565434, 0.089466, 0.156359, 0.224061, 0.292018, 0.360299", \
            "0.05912, 0.0929449, 0.161087, 0.228713, 0.296715, 0.365014", \
            "0.0643092, 0.0965391, 0.163367, 0.231747, 0.300838, 0.369173", \
            "0.06692, 0.0985769, 0.164574, 0.232386, 0.300949, 0.37002", \
            "0.0732993, 0.103845, 0.168084, 0.234658, 0.30231, 0.37073", \
            "0.0794867, 0.10916, 0.17184, 0.237387, 0.304375, 0.372099", \
            "0.0854746, 0.114429, 0.175757, 0.240334, 0.30665, 0.373872", \
            "0.0912492, 0.119688, 0.179753, 0.243441, 0.309057, 0.375784", \
            "0.102342, 0.130058, 0.187942, 0.249918, 0.314195, 0.380016", \
            "0.111956, 0.139411, 0.195606, 0.256075, 0.319284, 0.384248", \
            "0.12116, 0.148555, 0.203309, 0.262362, 0.32461, 0.38859" \
          );
        }
        cell_fall (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.431235, 0.458366, 0.498663, 0.531634, 0.56136, 0.589384", \
            "0.477898, 0.505008, 0.545291, 0.57825, 0.608002, 0.636044", \
            "0.596182, 0.623267, 0.663524, 0.696479, 0.726234, 0.754289", \
            "0.658684, 0.685763, 0.72601, 0.75896, 0.788715, 0.816773", \
            "0.818096, 0.845164, 0.885397, 0.918335, 0.948087, 0.976146", \
            "0.979508, 1.00657, 1.04679, 1.07971, 1.10946, 1.13752", \
            "1.14181, 1.16886, 1.20906, 1.24198, 1.27172, 1.29978", \
            "1.30459, 1.33163, 1.37181, 1.40473, 1.43446, 1.46252", \
            "1.63085, 1.65786, 1.698, 1.7309, 1.76063, 1.78868", \
            "1.93, 1.95695, 1.99707, 2.02995, 2.05967, 2.08772", \
            "2.22781, 2.25495, 2.29522, 2.32814, 2.35787, 2.38591" \
          );
        }
        fall_transition (delay_template_11x6) {
          index_1 ("0.12, 0.24, 0.48, 0.6, 0.9, 1.2, 1.5, 1.8, 2.4, 2.95, 3.5");
          index_2 ("0.024, 0.048, 0.096, 0.144, 0.192, 0.24");
          values ( \
            "0.123152, 0.147156, 0.18976, 0.231517, 0.274021, 0.317354", \
            "0.123009, 0.14703, 0.189627, 0.231465, 0.273974, 0.317268", \
            "0.122832, 0.146853, 0.189489, 0.231345, 0.273861, 0.317139", \
            "0.122783, 0.146808, 0.189474, 0.231345, 0.273858, 0.317188", \
            "0.122725, 0.14675, 0.189432, 0.231315, 0.27384, 0.317218", \
            "0.122703, 0.146755, 0.189447, 0.231314, 0.273884, 0.317233", \
            "0.122706, 0.146763, 0.189505, 0.231361, 0.273897, 0.317286", \
            "0.122737, 0.146835, 0.189613, 0.231517, 0.274029, 0.317333", \
            "0.123042, 0.147188, 0.189978, 0.231842, 0.274234, 0.317614", \
            "0.125124, 0.148899, 0.191264, 0.232862, 0.275029, 0.318234", \
            "0.132426, 0.15492, 0.19547, 0.235965, 0.277588, 0.32025" \
          );
        }
      }
    }
  }
}
