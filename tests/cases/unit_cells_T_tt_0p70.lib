/* Written for the unit tests of synth.py and sdf.py with liberty.write_library, from made-up tables of a + b slew + c load + d slew load, so no two corners of a table are equal. Not characterised. */
library (unit_T_tt_0p70) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  default_max_transition : 80;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  operating_conditions (tt_0p70) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : tt_0p70;
  lu_table_template (delay_3x3_0p5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 80");
    index_2 ("0.5, 2, 8");
  }
  cell (AOI21_T) {
    area : 0.073;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.55;
      rise_capacitance : 0.55;
      fall_capacitance : 0.53;
      max_transition : 80;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.6;
      rise_capacitance : 0.6;
      fall_capacitance : 0.58;
      max_transition : 80;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.49;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!((A1 A2) + B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.1975, 19.74, 53.91", \
            "15.39, 24.36, 60.24", \
            "32.16, 42.84, 85.56" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.52, 31.83, 113.07", \
            "16.92, 37.68, 120.72", \
            "38.52, 61.08, 151.32" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.813, 14.807, 38.783", \
            "12.572, 18.908, 44.252", \
            "27.608, 35.312, 66.128" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.3575, 25.43, 89.72", \
            "13.97, 30.38, 96.02", \
            "32.42, 50.18, 121.22" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.6875, 20.65, 56.5", \
            "15.88, 25.27, 62.83", \
            "32.65, 43.75, 88.15" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.006, 33.324, 118.596", \
            "17.406, 39.174, 126.246", \
            "39.006, 62.574, 156.846" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.191, 15.479, 40.631", \
            "12.95, 19.58, 46.1", \
            "27.986, 35.984, 67.976" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.7485, 26.619, 94.101", \
            "14.361, 31.569, 100.401", \
            "32.811, 51.369, 125.601" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * !A2";
        sdf_cond : "~A1 & ~A2";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.8839, 19.1576, 52.2524", \
            "15.0764, 23.7776, 58.5824", \
            "31.8464, 42.2576, 83.9024" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.209, 30.8738, 109.533", \
            "16.609, 36.7238, 117.183", \
            "38.209, 60.1238, 147.783" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.5711, 14.3769, 37.6003", \
            "12.3301, 18.4779, 43.0693", \
            "27.3661, 34.8819, 64.9453" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.1073, 24.669, 86.9162", \
            "13.7198, 29.619, 93.2162", \
            "32.1698, 49.419, 118.416" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1 * A2";
        sdf_cond : "~A1 & A2";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.2371, 17.9564, 48.8336", \
            "14.4296, 22.5764, 55.1636", \
            "31.1996, 41.0564, 80.4836" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.5674, 28.9018, 102.239", \
            "15.9674, 34.7518, 109.889", \
            "37.5674, 58.1518, 140.489" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.0721, 13.4899, 35.1609", \
            "11.8311, 17.5909, 40.6299", \
            "26.8671, 33.9949, 62.5059" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.5911, 23.0996, 81.1332", \
            "13.2036, 28.0496, 87.4332", \
            "31.6536, 47.8496, 112.633" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1 * !A2";
        sdf_cond : "A1 & ~A2";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.1775, 21.56, 59.09", \
            "16.37, 26.18, 65.42", \
            "33.14, 44.66, 90.74" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.492, 34.818, 124.122", \
            "17.892, 40.668, 131.772", \
            "39.492, 64.068, 162.372" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.569, 16.151, 42.479", \
            "13.328, 20.252, 47.948", \
            "28.364, 36.656, 69.824" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.1395, 27.808, 98.482", \
            "14.752, 32.758, 104.782", \
            "33.202, 52.558, 129.982" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.1775, 21.56, 59.09", \
            "16.37, 26.18, 65.42", \
            "33.14, 44.66, 90.74" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.492, 34.818, 124.122", \
            "17.892, 40.668, 131.772", \
            "39.492, 64.068, 162.372" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.569, 16.151, 42.479", \
            "13.328, 20.252, 47.948", \
            "28.364, 36.656, 69.824" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.1395, 27.808, 98.482", \
            "14.752, 32.758, 104.782", \
            "33.202, 52.558, 129.982" \
          );
        }
      }
    }
  }
  cell (INV_T) {
    area : 0.044;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.9;
      rise_capacitance : 0.9;
      fall_capacitance : 0.86;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "6.6275, 11.36, 30.29", \
            "9.86, 14.84, 34.76", \
            "22.79, 28.76, 52.64" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.52, 19.83, 65.07", \
            "13.92, 25.68, 72.72", \
            "35.52, 49.08, 103.32" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "5.252, 8.573, 21.857", \
            "8.153, 11.672, 25.748", \
            "19.757, 24.068, 41.312" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "6.9825, 15.93, 51.72", \
            "11.595, 20.88, 58.02", \
            "30.045, 40.68, 83.22" \
          );
        }
      }
    }
  }
  cell (MAJI_T) {
    area : 0.102;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.8;
      rise_capacitance : 0.8;
      fall_capacitance : 0.78;
      max_transition : 80;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.85;
      rise_capacitance : 0.85;
      fall_capacitance : 0.83;
      max_transition : 80;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.7;
      rise_capacitance : 0.7;
      fall_capacitance : 0.69;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!((A B) + (B C) + (A C))";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B * C";
        sdf_cond : "~B & C";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.5525, 21.86, 59.09", \
            "17.06, 26.84, 65.96", \
            "35.09, 46.76, 93.44" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.12, 34.23, 122.67", \
            "17.52, 40.08, 130.32", \
            "39.12, 63.48, 160.92" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.882, 16.413, 42.537", \
            "13.923, 20.832, 48.468", \
            "30.087, 38.508, 72.192" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.8325, 27.33, 97.32", \
            "14.445, 32.28, 103.62", \
            "32.895, 52.08, 128.82" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B * !C";
        sdf_cond : "B & ~C";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.8895, 20.648, 55.682", \
            "16.397, 25.628, 62.552", \
            "34.427, 45.548, 90.032" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.5008, 32.2932, 115.463", \
            "16.9008, 38.1432, 123.113", \
            "38.5008, 61.5432, 153.713" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.3699, 15.5166, 40.1034", \
            "13.4109, 19.9356, 46.0344", \
            "29.5749, 37.6116, 69.7584" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.3348, 25.7892, 91.6068", \
            "13.9473, 30.7392, 97.9068", \
            "32.3973, 50.5392, 123.107" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.5525, 21.86, 59.09", \
            "17.06, 26.84, 65.96", \
            "35.09, 46.76, 93.44" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.12, 34.23, 122.67", \
            "17.52, 40.08, 130.32", \
            "39.12, 63.48, 160.92" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.882, 16.413, 42.537", \
            "13.923, 20.832, 48.468", \
            "30.087, 38.508, 72.192" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.8325, 27.33, 97.32", \
            "14.445, 32.28, 103.62", \
            "32.895, 52.08, 128.82" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A * C";
        sdf_cond : "~A & C";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.0166, 19.0522, 51.1948", \
            "15.5241, 24.0322, 58.0648", \
            "33.5541, 43.9522, 85.5448" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.6855, 29.7431, 105.973", \
            "16.0855, 35.5931, 113.623", \
            "37.6855, 58.9931, 144.223" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.6956, 14.3363, 36.8992", \
            "12.7366, 18.7553, 42.8302", \
            "28.9006, 36.4313, 66.5542" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.6795, 23.7605, 84.0844", \
            "13.292, 28.7105, 90.3844", \
            "31.742, 48.5105, 115.584" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A * !C";
        sdf_cond : "A & ~C";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "13.105, 22.87, 61.93", \
            "17.6125, 27.85, 68.8", \
            "35.6425, 47.77, 96.28" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.636, 35.844, 128.676", \
            "18.036, 41.694, 136.326", \
            "39.636, 65.094, 166.926" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.3087, 17.16, 44.565", \
            "14.3498, 21.579, 50.496", \
            "30.5138, 39.255, 74.22" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.2472, 28.614, 102.081", \
            "14.8598, 33.564, 108.381", \
            "33.3098, 53.364, 133.581" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "13.105, 22.87, 61.93", \
            "17.6125, 27.85, 68.8", \
            "35.6425, 47.77, 96.28" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.636, 35.844, 128.676", \
            "18.036, 41.694, 136.326", \
            "39.636, 65.094, 166.926" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.3087, 17.16, 44.565", \
            "14.3498, 21.579, 50.496", \
            "30.5138, 39.255, 74.22" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.2472, 28.614, 102.081", \
            "14.8598, 33.564, 108.381", \
            "33.3098, 53.364, 133.581" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A * B";
        sdf_cond : "~A & B";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.1989, 21.2136, 57.2724", \
            "16.7064, 26.1936, 64.1424", \
            "34.7364, 46.1136, 91.6224" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.7898, 33.197, 118.826", \
            "17.1898, 39.047, 126.476", \
            "38.7898, 62.447, 157.076" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.6089, 15.9349, 41.2391", \
            "13.6499, 20.3539, 47.1701", \
            "29.8139, 38.0299, 70.8941" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.5671, 26.5082, 94.273", \
            "14.1796, 31.4582, 100.573", \
            "32.6296, 51.2582, 125.773" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A * !B";
        sdf_cond : "A & ~B";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.4696, 19.8804, 53.5236", \
            "15.9771, 24.8604, 60.3936", \
            "34.0071, 44.7804, 87.8736" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.1086, 31.0666, 110.898", \
            "16.5086, 36.9166, 118.548", \
            "38.1086, 60.3166, 149.148" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.0456, 14.9489, 38.5621", \
            "13.0866, 19.3679, 44.4931", \
            "29.2506, 37.0439, 68.2171" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.0196, 24.8134, 87.9884", \
            "13.6321, 29.7634, 94.2884", \
            "32.0821, 49.5634, 119.488" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.1989, 21.2136, 57.2724", \
            "16.7064, 26.1936, 64.1424", \
            "34.7364, 46.1136, 91.6224" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.7898, 33.197, 118.826", \
            "17.1898, 39.047, 126.476", \
            "38.7898, 62.447, 157.076" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.6089, 15.9349, 41.2391", \
            "13.6499, 20.3539, 47.1701", \
            "29.8139, 38.0299, 70.8941" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.5671, 26.5082, 94.273", \
            "14.1796, 31.4582, 100.573", \
            "32.6296, 51.2582, 125.773" \
          );
        }
      }
    }
  }
  cell (NAND2_T) {
    area : 0.058;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61;
      rise_capacitance : 0.61;
      fall_capacitance : 0.6;
      max_transition : 80;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.66;
      rise_capacitance : 0.66;
      fall_capacitance : 0.64;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!(A B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.8825, 15.43, 41.62", \
            "12.58, 19.42, 46.78", \
            "27.37, 35.38, 67.42" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.96, 25.59, 88.11", \
            "15.36, 31.44, 95.76", \
            "36.96, 54.84, 126.36" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "7.011, 11.604, 29.976", \
            "10.329, 15.156, 34.464", \
            "23.601, 29.364, 52.416" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.1225, 20.49, 69.96", \
            "12.735, 25.44, 76.26", \
            "31.185, 45.24, 101.46" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.265, 16.135, 43.615", \
            "12.9625, 20.125, 48.775", \
            "27.7525, 36.085, 69.415" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.368, 26.772, 92.388", \
            "15.768, 32.622, 100.038", \
            "37.368, 56.022, 130.638" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "7.3063, 12.125, 31.4", \
            "10.6242, 15.677, 35.888", \
            "23.8963, 29.885, 53.84" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.4517, 21.432, 73.353", \
            "13.0642, 26.382, 79.653", \
            "31.5143, 46.182, 104.853" \
          );
        }
      }
    }
  }
  cell (NOR2_T) {
    area : 0.058;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.72;
      rise_capacitance : 0.72;
      fall_capacitance : 0.7;
      max_transition : 80;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.77;
      rise_capacitance : 0.77;
      fall_capacitance : 0.75;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!(A + B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.4425, 18.37, 50.08", \
            "14.47, 22.78, 56.02", \
            "30.58, 40.42, 79.78" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.04, 29.91, 105.39", \
            "16.44, 35.76, 113.04", \
            "38.04, 59.16, 143.64" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.224, 13.786, 36.034", \
            "11.836, 17.704, 41.176", \
            "26.284, 33.376, 61.744" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.9775, 23.91, 83.64", \
            "13.59, 28.86, 89.94", \
            "32.04, 48.66, 115.14" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.8975, 19.215, 52.485", \
            "14.925, 23.625, 58.425", \
            "31.035, 41.265, 82.185" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.502, 31.308, 110.532", \
            "16.902, 37.158, 118.182", \
            "38.502, 60.558, 148.782" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "8.575, 14.41, 37.75", \
            "12.187, 18.328, 42.892", \
            "26.635, 34, 63.46" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.3495, 25.023, 87.717", \
            "13.962, 29.973, 94.017", \
            "32.412, 49.773, 119.217" \
          );
        }
      }
    }
  }
  cell (XNOR2_T) {
    area : 0.117;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.1;
      rise_capacitance : 1.1;
      fall_capacitance : 1.05;
      max_transition : 80;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 1.2;
      rise_capacitance : 1.2;
      fall_capacitance : 1.16;
      max_transition : 80;
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 8;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "~B";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "13.9575, 24.18, 65.07", \
            "18.78, 29.52, 72.48", \
            "38.07, 50.88, 102.12" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.84, 37.11, 134.19", \
            "18.24, 42.96, 141.84", \
            "39.84, 66.36, 172.44" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.986, 18.159, 46.851", \
            "15.309, 22.896, 53.244", \
            "32.601, 41.844, 78.816" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.4025, 29.61, 106.44", \
            "15.015, 34.56, 112.74", \
            "33.465, 54.36, 137.94" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "13.2165, 22.836, 61.314", \
            "18.039, 28.176, 68.724", \
            "37.329, 49.536, 98.364" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.1776, 35.0004, 126.292", \
            "17.5776, 40.8504, 133.942", \
            "39.1776, 64.2504, 164.542" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.4133, 17.1642, 44.1678", \
            "14.7363, 21.9012, 50.5608", \
            "32.0283, 40.8492, 76.1328" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.8706, 27.9324, 100.18", \
            "14.4831, 32.8824, 106.48", \
            "32.9331, 52.6824, 131.68" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "~A";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "13.0189, 22.4776, 60.3124", \
            "17.8414, 27.8176, 67.7224", \
            "37.1314, 49.1776, 97.3624" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.001, 34.4378, 124.185", \
            "17.401, 40.2878, 131.835", \
            "39.001, 63.6878, 162.435" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "10.2606, 16.8989, 43.4523", \
            "14.5836, 21.6359, 49.8453", \
            "31.8756, 40.5839, 75.4173" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.7288, 27.485, 98.5102", \
            "14.3413, 32.435, 104.81", \
            "32.7913, 52.235, 130.01" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A";
        cell_rise (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "12.2409, 21.0664, 56.3686", \
            "17.0634, 26.4064, 63.7786", \
            "36.3533, 47.7664, 93.4186" \
          );
        }
        rise_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "11.3054, 32.2228, 115.892", \
            "16.7054, 38.0728, 123.542", \
            "38.3054, 61.4728, 154.142" \
          );
        }
        cell_fall (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.6592, 15.8544, 40.6349", \
            "13.9822, 20.5914, 47.0279", \
            "31.2742, 39.5394, 72.5999" \
          );
        }
        fall_transition (delay_3x3_0p5) {
          index_1 ("5, 20, 80");
          index_2 ("0.5, 2, 8");
          values ( \
            "9.1703, 25.7236, 91.9367", \
            "13.7828, 30.6736, 98.2367", \
            "32.2328, 50.4736, 123.437" \
          );
        }
      }
    }
  }
}
