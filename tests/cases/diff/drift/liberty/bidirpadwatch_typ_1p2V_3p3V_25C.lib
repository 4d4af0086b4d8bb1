/* bidirpadwatch_typ_1p2V_3p3V_25C.lib   diff test run B, run A with planted drifts */
/* Tables, pin capacitance and leakage read from the typ library of an extract run of the
   CI sample, on a 3x3 subset of its grid. */

library (bidirpadwatch_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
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
  lu_table_template (Out16mA_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.33, 1.26");
    index_2 ("1, 7, 15");
  }
  cell (sg13g2_IOPadOut16mA) {
    pad_cell : true;
    leakage_power () {
      value : 1660.41;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 407.206;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 3091.24;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 601.309;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 2375.83;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 504.257;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      max_capacitance : 4.46371;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        /* planted: slew 0.33, load 7 raised 1.2% */
        cell_rise (Out16mA_3x3) {
          index_1 ("0.02, 0.33, 1.26");
          index_2 ("1, 7, 15");
          values ( \
            "1.32755, 2.07763, 2.94731", \
            "1.46493, 2.24174, 3.08581", \
            "1.92369, 2.66482, 3.53023" \
          );
        }
        rise_transition (Out16mA_3x3) {
          index_1 ("0.02, 0.33, 1.26");
          index_2 ("1, 7, 15");
          values ( \
            "0.474607, 1.73453, 3.47775", \
            "0.474962, 1.73429, 3.47813", \
            "0.474759, 1.7328, 3.47878" \
          );
        }
        /* planted: slew 0.33, load 7 raised 0.8% */
        cell_fall (Out16mA_3x3) {
          index_1 ("0.02, 0.33, 1.26");
          index_2 ("1, 7, 15");
          values ( \
            "1.11732, 1.74453, 2.55882", \
            "1.15879, 1.80165, 2.60243", \
            "1.20475, 1.83341, 2.64757" \
          );
        }
        fall_transition (Out16mA_3x3) {
          index_1 ("0.02, 0.33, 1.26");
          index_2 ("1, 7, 15");
          values ( \
            "0.58343, 1.62704, 3.21259", \
            "0.584135, 1.62779, 3.21241", \
            "0.584749, 1.6284, 3.21282" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      max_transition : 1.26;
      capacitance : 0.0404161;
      rise_capacitance : 0.0403534;
      fall_capacitance : 0.0404788;
    }
  }
}
