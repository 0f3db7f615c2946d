/* Test case for sedff_1: python3 -m oxscan.char at tt_025C_3v30 on a netlist written from the sizing table with drawn junctions, standing in for its extraction. */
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

  lu_table_template (timing_sedff_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.45, 1.2, 2.1, 3.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035");
  }
  power_lut_template (energy_sedff_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.45, 1.2, 2.1, 3.2");
    index_2 ("0.0005, 0.002, 0.005, 0.01, 0.02, 0.035");
  }
  lu_table_template (constraint_sedff_1) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.3, 3.2");
    index_2 ("0.02, 0.3, 3.2");
  }
  lu_table_template (pulse_sedff_1) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 3.2");
  }

  cell (oxscan__sedff_1) {
    area : 109.402;
    cell_leakage_power : 2.88982;
    leakage_power () {
      when : "!D&!DE&!SI&!SE&!CLK&!Q";
      value : 3.60963;
    }
    leakage_power () {
      when : "!D&!DE&!SI&!SE&!CLK&Q";
      value : 3.27426;
    }
    leakage_power () {
      when : "!D&!DE&!SI&!SE&CLK&!Q";
      value : 3.20018;
    }
    leakage_power () {
      when : "!D&!DE&!SI&!SE&CLK&Q";
      value : 2.59539;
    }
    leakage_power () {
      when : "!D&!DE&!SI&SE&!CLK&!Q";
      value : 2.90192;
    }
    leakage_power () {
      when : "!D&!DE&!SI&SE&!CLK&Q";
      value : 4.21622;
    }
    leakage_power () {
      when : "!D&!DE&!SI&SE&CLK&!Q";
      value : 2.49253;
    }
    leakage_power () {
      when : "!D&!DE&!SI&SE&CLK&Q";
      value : 3.68723;
    }
    leakage_power () {
      when : "!D&!DE&SI&!SE&!CLK&!Q";
      value : 3.8851;
    }
    leakage_power () {
      when : "!D&!DE&SI&!SE&!CLK&Q";
      value : 3.27388;
    }
    leakage_power () {
      when : "!D&!DE&SI&!SE&CLK&!Q";
      value : 3.47565;
    }
    leakage_power () {
      when : "!D&!DE&SI&!SE&CLK&Q";
      value : 2.59503;
    }
    leakage_power () {
      when : "!D&!DE&SI&SE&!CLK&!Q";
      value : 2.74446;
    }
    leakage_power () {
      when : "!D&!DE&SI&SE&!CLK&Q";
      value : 2.72779;
    }
    leakage_power () {
      when : "!D&!DE&SI&SE&CLK&!Q";
      value : 2.18514;
    }
    leakage_power () {
      when : "!D&!DE&SI&SE&CLK&Q";
      value : 2.04891;
    }
    leakage_power () {
      when : "!D&DE&!SI&!SE&!CLK&!Q";
      value : 3.064;
    }
    leakage_power () {
      when : "!D&DE&!SI&!SE&!CLK&Q";
      value : 4.4198;
    }
    leakage_power () {
      when : "!D&DE&!SI&!SE&CLK&!Q";
      value : 2.65462;
    }
    leakage_power () {
      when : "!D&DE&!SI&!SE&CLK&Q";
      value : 3.89081;
    }
    leakage_power () {
      when : "!D&DE&!SI&SE&!CLK&!Q";
      value : 2.35639;
    }
    leakage_power () {
      when : "!D&DE&!SI&SE&!CLK&Q";
      value : 3.47116;
    }
    leakage_power () {
      when : "!D&DE&!SI&SE&CLK&!Q";
      value : 1.94699;
    }
    leakage_power () {
      when : "!D&DE&!SI&SE&CLK&Q";
      value : 2.94216;
    }
    leakage_power () {
      when : "!D&DE&SI&!SE&!CLK&!Q";
      value : 3.33949;
    }
    leakage_power () {
      when : "!D&DE&SI&!SE&!CLK&Q";
      value : 4.69522;
    }
    leakage_power () {
      when : "!D&DE&SI&!SE&CLK&!Q";
      value : 2.93014;
    }
    leakage_power () {
      when : "!D&DE&SI&!SE&CLK&Q";
      value : 4.16626;
    }
    leakage_power () {
      when : "!D&DE&SI&SE&!CLK&!Q";
      value : 2.19891;
    }
    leakage_power () {
      when : "!D&DE&SI&SE&!CLK&Q";
      value : 2.18248;
    }
    leakage_power () {
      when : "!D&DE&SI&SE&CLK&!Q";
      value : 1.6396;
    }
    leakage_power () {
      when : "!D&DE&SI&SE&CLK&Q";
      value : 1.50365;
    }
    leakage_power () {
      when : "D&!DE&!SI&!SE&!CLK&!Q";
      value : 3.88853;
    }
    leakage_power () {
      when : "D&!DE&!SI&!SE&!CLK&Q";
      value : 3.2739;
    }
    leakage_power () {
      when : "D&!DE&!SI&!SE&CLK&!Q";
      value : 3.47908;
    }
    leakage_power () {
      when : "D&!DE&!SI&!SE&CLK&Q";
      value : 2.59505;
    }
    leakage_power () {
      when : "D&!DE&!SI&SE&!CLK&!Q";
      value : 2.93986;
    }
    leakage_power () {
      when : "D&!DE&!SI&SE&!CLK&Q";
      value : 4.21623;
    }
    leakage_power () {
      when : "D&!DE&!SI&SE&CLK&!Q";
      value : 2.53048;
    }
    leakage_power () {
      when : "D&!DE&!SI&SE&CLK&Q";
      value : 3.68722;
    }
    leakage_power () {
      when : "D&!DE&SI&!SE&!CLK&!Q";
      value : 4.164;
    }
    leakage_power () {
      when : "D&!DE&SI&!SE&!CLK&Q";
      value : 3.27353;
    }
    leakage_power () {
      when : "D&!DE&SI&!SE&CLK&!Q";
      value : 3.75455;
    }
    leakage_power () {
      when : "D&!DE&SI&!SE&CLK&Q";
      value : 2.59463;
    }
    leakage_power () {
      when : "D&!DE&SI&SE&!CLK&!Q";
      value : 2.74445;
    }
    leakage_power () {
      when : "D&!DE&SI&SE&!CLK&Q";
      value : 2.72775;
    }
    leakage_power () {
      when : "D&!DE&SI&SE&CLK&!Q";
      value : 2.18514;
    }
    leakage_power () {
      when : "D&!DE&SI&SE&CLK&Q";
      value : 2.04891;
    }
    leakage_power () {
      when : "D&DE&!SI&!SE&!CLK&!Q";
      value : 2.74513;
    }
    leakage_power () {
      when : "D&DE&!SI&!SE&!CLK&Q";
      value : 2.72835;
    }
    leakage_power () {
      when : "D&DE&!SI&!SE&CLK&!Q";
      value : 2.18582;
    }
    leakage_power () {
      when : "D&DE&!SI&!SE&CLK&Q";
      value : 2.04948;
    }
    leakage_power () {
      when : "D&DE&!SI&SE&!CLK&!Q";
      value : 2.5938;
    }
    leakage_power () {
      when : "D&DE&!SI&SE&!CLK&Q";
      value : 3.67066;
    }
    leakage_power () {
      when : "D&DE&!SI&SE&CLK&!Q";
      value : 2.1844;
    }
    leakage_power () {
      when : "D&DE&!SI&SE&CLK&Q";
      value : 3.14173;
    }
    leakage_power () {
      when : "D&DE&SI&!SE&!CLK&!Q";
      value : 2.74477;
    }
    leakage_power () {
      when : "D&DE&SI&!SE&!CLK&Q";
      value : 2.72801;
    }
    leakage_power () {
      when : "D&DE&SI&!SE&CLK&!Q";
      value : 2.18546;
    }
    leakage_power () {
      when : "D&DE&SI&!SE&CLK&Q";
      value : 2.04912;
    }
    leakage_power () {
      when : "D&DE&SI&SE&!CLK&!Q";
      value : 2.19865;
    }
    leakage_power () {
      when : "D&DE&SI&SE&!CLK&Q";
      value : 2.18223;
    }
    leakage_power () {
      when : "D&DE&SI&SE&CLK&!Q";
      value : 1.63934;
    }
    leakage_power () {
      when : "D&DE&SI&SE&CLK&Q";
      value : 1.50334;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "(SI&SE) | (D&DE&!SE) | (IQ&!DE&!SE)";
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
      capacitance : 0.00223852;
      rise_capacitance : 0.00229085;
      fall_capacitance : 0.0021862;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "1.50133, 1.50133, 1.77157", \
            "1.36621, 1.48917, 1.60106", \
            "1.24325, 1.36621, 1.4781" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "3.55109, 3.55109, 4.16525", \
            "3.41597, 3.41597, 4.39284", \
            "4.4785, 4.4785, 5.45537" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "-0.62284, -0.678896, -0.678896", \
            "-0.62284, -0.678896, -0.739996", \
            "-0.791007, -0.847062, -0.908163" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "-1.91212, -1.79104, -2.59701", \
            "-2.08421, -1.96313, -2.7691", \
            "-3.06323, -3.20695, -3.65175" \
          );
        }
      }
    }
    pin (DE) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00439138;
      rise_capacitance : 0.00437083;
      fall_capacitance : 0.00441194;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "3.21529, 3.21529, 3.21529", \
            "3.21529, 3.21529, 3.21529", \
            "4.08342, 4.08342, 4.08342" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "2.03912, 2.03912, 3.14024", \
            "2.03912, 2.22264, 3.32376", \
            "3.1689, 3.0507, 4.15182" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "-0.989844, -0.989844, -1.2571", \
            "-0.900758, -0.981826, -1.24908", \
            "-0.900758, -0.893462, -1.16072" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "-0.767129, -0.836171, -1.59997", \
            "-0.800091, -0.869132, -1.63293", \
            "-0.944107, -1.01315, -1.77695" \
          );
        }
      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00223826;
      rise_capacitance : 0.00224834;
      fall_capacitance : 0.00222818;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "1.10313, 1.20241, 1.85172", \
            "1.10313, 1.0942, 1.7435", \
            "0.904567, 0.976239, 1.62554" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "1.7981, 1.89739, 2.54669", \
            "1.7981, 1.89739, 2.54669", \
            "2.89517, 2.97019, 3.6195" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "-0.397299, -0.468812, -0.84855", \
            "-0.39408, -0.500482, -0.905873", \
            "-0.571417, -0.616815, -1.02221" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "-0.933652, -0.914701, -1.52744", \
            "-1.01417, -1.08479, -1.69753", \
            "-2.0494, -2.12001, -2.73275" \
          );
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00494334;
      rise_capacitance : 0.00496341;
      fall_capacitance : 0.00492327;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "1.83133, 1.83133, 1.83133", \
            "1.83133, 1.99615, 1.99615", \
            "2.65543, 2.82025, 2.82025" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "3.31471, 3.31471, 3.91136", \
            "3.31471, 3.31471, 3.91136", \
            "4.13881, 4.13881, 4.73545" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_sedff_1) {
          values ( \
            "-0.396353, -0.467697, -0.636068", \
            "-0.396353, -0.467697, -0.693314", \
            "-0.574713, -0.646056, -0.793223" \
          );
        }
        fall_constraint (constraint_sedff_1) {
          values ( \
            "-0.7174, -0.85973, -1.58328", \
            "-0.781966, -0.84111, -1.56466", \
            "-0.960325, -1.01947, -1.74301" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00619702;
      rise_capacitance : 0.0061572;
      fall_capacitance : 0.00623684;
      max_transition : 3.2;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_sedff_1) {
          values ( \
            "0.669665, 0.669665, 3.02019" \
          );
        }
        fall_constraint (pulse_sedff_1) {
          values ( \
            "1.01701, 1.10854, 3.8023" \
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
        cell_rise (timing_sedff_1) {
          values ( \
            "0.998742, 1.05281, 1.15005, 1.30109, 1.59246, 2.02227", \
            "1.02064, 1.07322, 1.17194, 1.32153, 1.61436, 2.04418", \
            "1.12242, 1.17646, 1.27374, 1.42482, 1.71619, 2.14596", \
            "1.30518, 1.35915, 1.45643, 1.60757, 1.89905, 2.32881", \
            "1.40255, 1.45645, 1.55367, 1.70482, 1.99621, 2.42592", \
            "1.46191, 1.51578, 1.61306, 1.76428, 2.05569, 2.48543" \
          );
        }
        rise_transition (timing_sedff_1) {
          values ( \
            "0.216375, 0.270298, 0.378235, 0.574627, 0.967452, 1.57183", \
            "0.216254, 0.270225, 0.378225, 0.57459, 0.967455, 1.57181", \
            "0.215902, 0.269905, 0.377951, 0.574429, 0.967385, 1.57189", \
            "0.214279, 0.268486, 0.376899, 0.573631, 0.967095, 1.57192", \
            "0.212408, 0.266783, 0.375668, 0.572674, 0.966748, 1.5716", \
            "0.212617, 0.266849, 0.376013, 0.572893, 0.967045, 1.57075" \
          );
        }
        cell_fall (timing_sedff_1) {
          values ( \
            "0.908111, 0.961295, 1.05031, 1.17499, 1.39252, 1.69543", \
            "0.929297, 0.982425, 1.07143, 1.19621, 1.41369, 1.71661", \
            "1.02105, 1.07412, 1.16301, 1.28756, 1.50509, 1.80799", \
            "1.1269, 1.18018, 1.26937, 1.39424, 1.61194, 1.91497", \
            "1.20014, 1.25335, 1.34249, 1.46743, 1.68527, 1.98809", \
            "1.2603, 1.31377, 1.40333, 1.52855, 1.74661, 2.04967" \
          );
        }
        fall_transition (timing_sedff_1) {
          values ( \
            "0.192285, 0.231302, 0.304098, 0.423286, 0.663847, 1.03972", \
            "0.192332, 0.231402, 0.303925, 0.423418, 0.664049, 1.03975", \
            "0.192309, 0.231513, 0.304311, 0.423996, 0.664934, 1.03966", \
            "0.194575, 0.233701, 0.305976, 0.424779, 0.665183, 1.03994", \
            "0.194632, 0.233824, 0.306703, 0.425724, 0.665486, 1.04054", \
            "0.196824, 0.236314, 0.308808, 0.427547, 0.666345, 1.04075" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_sedff_1) {
          values ( \
            "0.107694, 0.107719, 0.107937, 0.108347, 0.108796, 0.108956", \
            "0.107152, 0.10516, 0.107403, 0.105778, 0.108267, 0.108426", \
            "0.105194, 0.105229, 0.105464, 0.105884, 0.106344, 0.106502", \
            "0.113432, 0.113525, 0.113826, 0.114298, 0.11477, 0.114922", \
            "0.126176, 0.126291, 0.126583, 0.127046, 0.127533, 0.127686", \
            "0.142538, 0.142642, 0.142975, 0.143493, 0.143938, 0.143973" \
          );
        }
        fall_power (energy_sedff_1) {
          values ( \
            "0.0667908, 0.0669994, 0.0674763, 0.0681263, 0.0688623, 0.0693542", \
            "0.0636396, 0.0638447, 0.0643199, 0.0649696, 0.0657061, 0.0661989", \
            "0.0625895, 0.0627822, 0.0632294, 0.0638568, 0.0645862, 0.0650812", \
            "0.0720351, 0.0721839, 0.0725776, 0.0731671, 0.0738789, 0.0743799", \
            "0.0884102, 0.0885442, 0.0889322, 0.0895068, 0.0902261, 0.0907614", \
            "0.110053, 0.110141, 0.110452, 0.110966, 0.111686, 0.112216" \
          );
        }
      }
    }
  }
}
