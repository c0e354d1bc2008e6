library ("nokit_tt") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  default_operating_conditions : "tt";
  operating_conditions ("tt") { voltage : 1.8; process : 1.0; temperature : 25.0; tree_type : "balanced_tree"; }
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_derate_from_library : 1.0;
  voltage_map ("VGND", 0.0);
  voltage_map ("VPWR", 1.8);
  lu_table_template ("del_1_2_2") { variable_1 : "input_net_transition"; variable_2 : "total_output_net_capacitance"; index_1 ("0.1, 1.0"); index_2 ("0.01, 0.1"); }
  lu_table_template ("driver_waveform_template") { variable_1 : "input_net_transition"; variable_2 : "normalized_voltage"; index_1 ("1, 2"); index_2 ("1, 2"); }
  normalized_driver_waveform ("driver_waveform_template") { index_1 ("0.1, 1.0"); index_2 ("0.0, 1.0"); driver_waveform_name : "ramp"; values ("0.0, 0.125", "0.0, 1.25"); }
  cell ("nokit__inv_1") {
    area : 3.75;
    cell_footprint : "nokit__inv";
    driver_waveform_rise : "ramp";
    driver_waveform_fall : "ramp";
    pg_pin ("VGND") { pg_type : "primary_ground"; voltage_name : "VGND"; }
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; related_power_pin : "VPWR"; related_ground_pin : "VGND"; }
    pin ("Y") {
      direction : "output"; function : "(!A)"; max_capacitance : 0.1;
      related_power_pin : "VPWR"; related_ground_pin : "VGND"; power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A"; timing_sense : "negative_unate"; timing_type : "combinational";
        cell_rise ("del_1_2_2") { index_1 ("0.1, 1.0"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4"); }
        cell_fall ("del_1_2_2") { index_1 ("0.1, 1.0"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4"); }
        rise_transition ("del_1_2_2") { index_1 ("0.1, 1.0"); index_2 ("0.01, 0.1"); values ("1, 2", "3, 4"); }
        fall_transition ("del_1_2_2") { values ("1, 2", "3, 4"); }
      }
    }
  }
}
