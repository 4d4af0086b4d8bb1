/* kit_typ.lib   kit-format library with chosen test values */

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
  cell (sg13g2_IOPadOut4mA) {
    pad_cell : true;
    leakage_power () {
      value : 172.5;
      when : "!c2p&!pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 413;
      when : "!c2p&!pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 118.75;
      when : "c2p&pad";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 607;
      when : "c2p&pad";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 145.625;
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 510;
      related_pg_pin : vdd;
    }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      max_capacitance : 1.25;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.5, 2.8, 5.4", \
            "1.7, 3.05, 5.65" \
          );
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.1, 3.8, 9.2", \
            "1.15, 3.85, 9.3" \
          );
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1.3, 2.55, 5", \
            "1.4, 2.7, 5.2" \
          );
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.1, 1.2");
          index_2 ("1, 4, 10");
          values ( \
            "1, 3.5, 8.5", \
            "1.05, 3.6, 8.6" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.04;
    }
  }
}
