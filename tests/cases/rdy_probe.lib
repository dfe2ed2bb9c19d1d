library (rdy_probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  nom_voltage : 1.2;
  nom_temperature : 25;
  nom_process : 1;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (load) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.001, 0.101");
  }
  cell (akeno) {
    area : 1;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (RST_N) {
      direction : input;
      capacitance : 0.002;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SEL0) {
      direction : input;
      capacitance : 0.002;
    }
    pin (SEL1) {
      direction : input;
      capacitance : 0.002;
    }
    pin (PHASE) {
      direction : input;
      capacitance : 0.002;
    }
    pin (RDY) {
      direction : output;
      capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (load) { values ("0.50, 0.70"); }
        rise_transition (load) { values ("0.02, 0.22"); }
        cell_fall (load) { values ("0.40, 0.60"); }
        fall_transition (load) { values ("0.02, 0.20"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (load) { values ("0.20, 0.40"); }
        rise_transition (load) { values ("0.01, 0.21"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_fall (load) { values ("0.10, 0.30"); }
        fall_transition (load) { values ("0.01, 0.19"); }
      }
      timing () {
        related_pin : "SEL0";
        timing_type : combinational;
        cell_rise (load) { values ("0.30, 0.50"); }
        rise_transition (load) { values ("0.02, 0.22"); }
        cell_fall (load) { values ("0.25, 0.45"); }
        fall_transition (load) { values ("0.02, 0.20"); }
      }
      timing () {
        related_pin : "SEL1";
        timing_type : combinational;
        cell_rise (load) { values ("0.32, 0.52"); }
        rise_transition (load) { values ("0.02, 0.22"); }
        cell_fall (load) { values ("0.27, 0.47"); }
        fall_transition (load) { values ("0.02, 0.20"); }
      }
      timing () {
        related_pin : "PHASE";
        timing_type : combinational;
        cell_rise (load) { values ("0.34, 0.54"); }
        rise_transition (load) { values ("0.02, 0.22"); }
        cell_fall (load) { values ("0.29, 0.49"); }
        fall_transition (load) { values ("0.02, 0.20"); }
      }
    }
  }
}
