/* tests/cases/data_arcs.lib   hand-made Liberty for the data-arc bench tests */
/* zisabl_buf_1 holds the delay line's own figures at the middle slew and at
   the largest slew of the middle load: 100 ps, and the input's slew. */
library ("zisabl_tt_025C_1v80") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.02, 0.06, 0.18");
    index_2 ("0.001, 0.005, 0.02");
  }
  lu_table_template ("delay_load_first") {
    variable_1 : "total_output_net_capacitance";
    variable_2 : "input_net_transition";
    index_1 ("0.001, 0.005, 0.02");
    index_2 ("0.02, 0.06, 0.18");
  }
  cell ("zisabl_buf_1") {
    area : 10.0;
    pin ("A") { direction : "input"; capacitance : 0.0015; }
    pin ("A_N") { direction : "input"; capacitance : 0.0015; }
    pin ("CLK") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
      direction : "output";
      function : "CLK & A";
      timing () {
        related_pin : "CLK";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          values ("0.15, 0.17, 0.22", "0.16, 0.18, 0.23", "0.18, 0.20, 0.25");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.05, 0.12", "0.03, 0.05, 0.12", "0.03, 0.05, 0.12");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.080, 0.090, 0.120", \
                  "0.090, 0.100, 0.130", \
                  "0.110, 0.100, 0.150");
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.02, 0.06, 0.18");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.030, 0.040, 0.090", \
                  "0.050, 0.060, 0.110", \
                  "0.140, 0.180, 0.200");
        }
      }
    }
    pin ("Y_N") {
      direction : "output";
      function : "CLK & A_N";
      timing () {
        related_pin : "A_N";
        timing_sense : "positive_unate";
        cell_rise ("delay_load_first") {
          values ("0.080, 0.090, 0.110", \
                  "0.090, 0.100, 0.100", \
                  "0.120, 0.130, 0.150");
        }
        rise_transition ("delay_load_first") {
          values ("0.030, 0.050, 0.140", \
                  "0.040, 0.060, 0.180", \
                  "0.090, 0.110, 0.200");
        }
      }
    }
  }
  cell ("zisabl_and2_1") {
    area : 12.0;
    pin ("A") { direction : "input"; capacitance : 0.0015; }
    pin ("A_N") { direction : "input"; capacitance : 0.0015; }
    pin ("B") { direction : "input"; capacitance : 0.0015; }
    pin ("B_N") { direction : "input"; capacitance : 0.0015; }
    pin ("CLK") { direction : "input"; capacitance : 0.002; }
    pin ("Y") {
      direction : "output";
      function : "CLK & A & B";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          values ("0.10, 0.11, 0.14", "0.11, 0.12, 0.15", "0.13, 0.14, 0.17");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.05, 0.12", "0.03, 0.05, 0.12", "0.03, 0.05, 0.12");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          values ("0.09, 0.10, 0.13", "0.10, 0.11, 0.14", "0.12, 0.13, 0.16");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.05, 0.12", "0.03, 0.05, 0.12", "0.03, 0.05, 0.12");
        }
      }
    }
    pin ("Y_N") {
      direction : "output";
      function : "CLK & (A_N | B_N)";
      timing () {
        related_pin : "A_N";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          values ("0.10, 0.11, 0.14", "0.11, 0.12, 0.15", "0.13, 0.14, 0.17");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.05, 0.12", "0.03, 0.05, 0.12", "0.03, 0.05, 0.12");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : "positive_unate";
        cell_rise ("delay_3x3") {
          values ("0.09, 0.10, 0.13", "0.10, 0.11, 0.14", "0.12, 0.13, 0.16");
        }
        rise_transition ("delay_3x3") {
          values ("0.03, 0.05, 0.12", "0.03, 0.05, 0.12", "0.03, 0.05, 0.12");
        }
      }
    }
  }
}
