/* kit_tristate.lib   kit-format three-state pad, disable nearly flat in load */

library (sg13g2_io_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 2");
    index_2 ("1, 5, 12");
  }
  cell (sg13g2_IOPadTriOut16mA) {
    pad_cell : true;
    leakage_power () {
      value : 173.5;
      when : "!c2p_en&!c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1427;
      when : "!c2p_en&!c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 174;
      when : "!c2p_en&c2p";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1582;
      when : "!c2p_en&c2p";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 262;
      when : "c2p_en&c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1755;
      when : "c2p_en&c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 479;
      when : "c2p_en&!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1734;
      when : "c2p_en&!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 272;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 1625;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      max_capacitance : 4.2;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.55, 2, 2.65", \
            "1.68, 2.1, 2.77" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "0.51, 1.15, 2.44", \
            "0.52, 1.16, 2.46" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.39, 1.73, 2.35", \
            "1.61, 1.95, 2.57" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "0.58, 1.09, 2.25", \
            "0.6, 1.1, 2.26" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.16, 1.162, 1.165", \
            "1.31, 1.313, 1.317" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.16, 1.162, 1.165", \
            "1.31, 1.313, 1.317" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.38, 1.383, 1.387", \
            "1.58, 1.582, 1.585" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.38, 1.383, 1.387", \
            "1.58, 1.582, 1.585" \
          );
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.57, 1.99, 2.7", \
            "1.67, 2.11, 2.82" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "0.51, 1.14, 2.43", \
            "0.515, 1.145, 2.432" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.25, 1.65, 2.35", \
            "1.33, 1.73, 2.44" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "0.4, 0.99, 2.2", \
            "0.405, 0.992, 2.198" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.027;
    }
    pin (c2p_en) {
      direction : "input";
      capacitance : 0.021;
    }
  }
}
