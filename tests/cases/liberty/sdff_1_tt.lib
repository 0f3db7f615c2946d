/* Hand-made test case for sdff_1, written before its characterisation. Its figures are plausible, not measured. */
library (oxscan__tt_025C_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25.0;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    voltage : 3.3;
    temperature : 25.0;
  }
  default_operating_conditions : tt_025C_3v30;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 3.2;
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);

  lu_table_template (timing_sdff_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.9");
    index_2 ("0.0005, 0.01, 0.035");
  }
  power_lut_template (energy_sdff_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.9");
    index_2 ("0.0005, 0.01, 0.035");
  }
  lu_table_template (constraint_sdff_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.3, 3.2");
    index_2 ("0.02, 0.3, 3.2");
  }
  lu_table_template (pulse_sdff_1) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 3.2");
  }

  cell (oxscan__sdff_1) {
    area : 101.587;
    cell_leakage_power : 2.18567;
    leakage_power () {
      when : "!D&!SI&!SE&!CLK&!Q";
      value : 1.05;
    }
    leakage_power () {
      when : "!D&!SI&!SE&!CLK&Q";
      value : 1.696;
    }
    leakage_power () {
      when : "!D&!SI&!SE&CLK&!Q";
      value : 1.708;
    }
    leakage_power () {
      when : "!D&!SI&!SE&CLK&Q";
      value : 2.354;
    }
    leakage_power () {
      when : "!D&!SI&SE&!CLK&!Q";
      value : 1.274;
    }
    leakage_power () {
      when : "!D&!SI&SE&!CLK&Q";
      value : 1.92;
    }
    leakage_power () {
      when : "!D&!SI&SE&CLK&!Q";
      value : 1.932;
    }
    leakage_power () {
      when : "!D&!SI&SE&CLK&Q";
      value : 2.578;
    }
    leakage_power () {
      when : "!D&SI&!SE&!CLK&!Q";
      value : 1.382;
    }
    leakage_power () {
      when : "!D&SI&!SE&!CLK&Q";
      value : 0.5126;
    }
    leakage_power () {
      when : "!D&SI&!SE&CLK&!Q";
      value : 2.04;
    }
    leakage_power () {
      when : "!D&SI&!SE&CLK&Q";
      value : 2.686;
    }
    leakage_power () {
      when : "!D&SI&SE&!CLK&!Q";
      value : 1.606;
    }
    leakage_power () {
      when : "!D&SI&SE&!CLK&Q";
      value : 2.252;
    }
    leakage_power () {
      when : "!D&SI&SE&CLK&!Q";
      value : 2.264;
    }
    leakage_power () {
      when : "!D&SI&SE&CLK&Q";
      value : 2.91;
    }
    leakage_power () {
      when : "D&!SI&!SE&!CLK&!Q";
      value : 1.121;
    }
    leakage_power () {
      when : "D&!SI&!SE&!CLK&Q";
      value : 2.487;
    }
    leakage_power () {
      when : "D&!SI&!SE&CLK&!Q";
      value : 1.779;
    }
    leakage_power () {
      when : "D&!SI&!SE&CLK&Q";
      value : 3.145;
    }
    leakage_power () {
      when : "D&!SI&SE&!CLK&!Q";
      value : 1.345;
    }
    leakage_power () {
      when : "D&!SI&SE&!CLK&Q";
      value : 3.912;
    }
    leakage_power () {
      when : "D&!SI&SE&CLK&!Q";
      value : 2.003;
    }
    leakage_power () {
      when : "D&!SI&SE&CLK&Q";
      value : 3.369;
    }
    leakage_power () {
      when : "D&SI&!SE&!CLK&!Q";
      value : 1.453;
    }
    leakage_power () {
      when : "D&SI&!SE&!CLK&Q";
      value : 2.819;
    }
    leakage_power () {
      when : "D&SI&!SE&CLK&!Q";
      value : 2.111;
    }
    leakage_power () {
      when : "D&SI&!SE&CLK&Q";
      value : 3.477;
    }
    leakage_power () {
      when : "D&SI&SE&!CLK&!Q";
      value : 1.677;
    }
    leakage_power () {
      when : "D&SI&SE&!CLK&Q";
      value : 3.043;
    }
    leakage_power () {
      when : "D&SI&SE&CLK&!Q";
      value : 2.335;
    }
    leakage_power () {
      when : "D&SI&SE&CLK&Q";
      value : 3.701;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(D&!SE) | (SI&SE)";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pg_pin (VPB) {
      pg_type : nwell;
      voltage_name : VPB;
    }
    pg_pin (VNB) {
      pg_type : pwell;
      voltage_name : VNB;
    }
    pin (D) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.003565;
      rise_capacitance : 0.00361;
      fall_capacitance : 0.00352;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "0.437, 0.472, 0.752", \
            "0.417, 0.452, 0.732", \
            "0.257, 0.292, 0.572" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.568, 0.603, 0.883", \
            "0.548, 0.583, 0.863", \
            "0.388, 0.423, 0.703" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "-0.064, -0.072, -0.136", \
            "-0.054, -0.062, -0.126", \
            "0.026, 0.018, -0.046" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.039, 0.031, -0.033", \
            "0.049, 0.041, -0.023", \
            "0.129, 0.121, 0.057" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.003535;
      rise_capacitance : 0.00358;
      fall_capacitance : 0.00349;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "0.473, 0.508, 0.788", \
            "0.453, 0.488, 0.768", \
            "0.293, 0.328, 0.608" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.596, 0.631, 0.911", \
            "0.576, 0.611, 0.891", \
            "0.416, 0.451, 0.731" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "-0.05, -0.058, -0.122", \
            "-0.04, -0.048, -0.112", \
            "0.04, 0.032, -0.032" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.055, 0.047, -0.017", \
            "0.065, 0.057, -0.007", \
            "0.145, 0.137, 0.073" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00705;
      rise_capacitance : 0.00712;
      fall_capacitance : 0.00698;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "0.679, 0.714, 0.994", \
            "0.659, 0.694, 0.974", \
            "0.499, 0.534, 0.814" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.747, 0.782, 1.062", \
            "0.727, 0.762, 1.042", \
            "0.567, 0.602, 0.882" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sdff_1) {
          values ( \
            "0.116, 0.108, 0.044", \
            "0.126, 0.118, 0.054", \
            "0.206, 0.198, 0.134" \
          );
        }
        fall_constraint (constraint_sdff_1) {
          values ( \
            "0.151, 0.143, 0.079", \
            "0.161, 0.153, 0.089", \
            "0.241, 0.233, 0.169" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00524;
      rise_capacitance : 0.00531;
      fall_capacitance : 0.00517;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_sdff_1) {
          values ( \
            "1.082, 1.114, 1.618" \
          );
        }
        fall_constraint (pulse_sdff_1) {
          values ( \
            "0.947, 0.968, 1.403" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      max_capacitance : 0.035;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (timing_sdff_1) {
          values ( \
            "0.842, 1.376, 2.691", \
            "0.861, 1.4127, 2.712", \
            "1.013, 1.562, 2.874" \
          );
        }
        rise_transition (timing_sdff_1) {
          values ( \
            "0.121, 0.823, 2.672", \
            "0.122, 0.824, 2.674", \
            "0.131, 0.829, 2.679" \
          );
        }
        cell_fall (timing_sdff_1) {
          values ( \
            "0.905, 1.318, 1.962", \
            "0.934, 1.3584, 1.997", \
            "1.108, 1.531, 2.166" \
          );
        }
        fall_transition (timing_sdff_1) {
          values ( \
            "0.098, 0.512, 1.471", \
            "0.099, 0.514, 1.473", \
            "0.106, 0.519, 1.478" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_sdff_1) {
          values ( \
            "0.0412, 0.0418, 0.0426", \
            "0.0415, 0.0421, 0.0429", \
            "0.0463, 0.0469, 0.0477" \
          );
        }
        fall_power (energy_sdff_1) {
          values ( \
            "0.0387, 0.0391, 0.0398", \
            "0.039, 0.0394, 0.0401", \
            "0.0436, 0.044, 0.0447" \
          );
        }
      }
    }
  }
}
