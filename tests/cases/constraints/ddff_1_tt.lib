/* Test case of tests/test_constraints.py: the header and the ddff_1 group of
   lib/tt/scstick_tt.lib at commit 30855df, unchanged. */
/* scstick_tt: scstick cells at tt_1p20V_25C.
   Written by scstick char and scstick char --merge from ngspice runs on the
   netlists that signoff extract wrote; do not edit. */

library (scstick_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.18;
  default_max_transition : 1.263;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
    index_2 ("0.0186, 0.51636, 1.263");
  }
  lu_table_template (width_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
    index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
  }
  cell (ddff_1) {
    area : 67.1328;
    cell_footprint : "ddff";
    cell_leakage_power : 447.653;
    leakage_power () {
      value : 439.044;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 441.57;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 481.178;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 483.704;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 428.368;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 431.931;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 443.5;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 431.932;
      when : "CLK&D&Q";
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.18;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.247208, 0.322151, 0.45505, 0.593011, 0.822684", \
            "0.272954, 0.347928, 0.48082, 0.618781, 0.848455", \
            "0.303655, 0.378524, 0.511422, 0.649376, 0.879053", \
            "0.318775, 0.393761, 0.526653, 0.664612, 0.894288", \
            "0.318727, 0.393655, 0.526559, 0.664516, 0.89419" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.03314, 0.13259, 0.320168, 0.516129, 0.842774", \
            "0.0331454, 0.132574, 0.320163, 0.51613, 0.84278", \
            "0.0330862, 0.132604, 0.320172, 0.516118, 0.842783", \
            "0.0331427, 0.132565, 0.320127, 0.516113, 0.842792", \
            "0.033129, 0.132596, 0.320161, 0.516122, 0.84279" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.321943, 0.379574, 0.472959, 0.56903, 0.72863", \
            "0.34782, 0.405476, 0.498858, 0.594931, 0.754533", \
            "0.378782, 0.436427, 0.529813, 0.625886, 0.785487", \
            "0.394061, 0.451742, 0.545123, 0.641199, 0.800805", \
            "0.393829, 0.45147, 0.544859, 0.64093, 0.800532" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0299666, 0.0850609, 0.191107, 0.302836, 0.489138", \
            "0.0298589, 0.085086, 0.191128, 0.302844, 0.489156", \
            "0.0299901, 0.0849815, 0.191178, 0.302817, 0.489166", \
            "0.029734, 0.085091, 0.191181, 0.302831, 0.489211", \
            "0.029987, 0.085061, 0.191112, 0.302835, 0.48914" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0388956, 0.0405689, 0.042529, 0.0444147, 0.0474953", \
            "0.0385759, 0.0402179, 0.0421749, 0.0440559, 0.0471352", \
            "0.0386232, 0.0402636, 0.0422167, 0.0440989, 0.0471783", \
            "0.0389881, 0.0406326, 0.0425849, 0.044467, 0.0475452", \
            "0.0400467, 0.041714, 0.043668, 0.0455501, 0.0486271" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0346908, 0.0385567, 0.0437567, 0.0489524, 0.0575189", \
            "0.0344212, 0.0382996, 0.0434997, 0.0486943, 0.0572609", \
            "0.0346071, 0.0384324, 0.0436325, 0.0488278, 0.0573937", \
            "0.0349295, 0.0388055, 0.0440013, 0.0491962, 0.0577623", \
            "0.0359947, 0.0398494, 0.0450445, 0.050238, 0.058802" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00258306;
      rise_capacitance : 0.00261435;
      fall_capacitance : 0.00255177;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.145237, 0.116061, 0.0769806");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.3427, 0.4822, 0.727762");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0162937, 0.0160326, 0.0161589, 0.0165375, 0.01759");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0188345, 0.0186941, 0.0188202, 0.0192308, 0.0202137");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0265687, 0.0262814, 0.0263857, 0.0267015, 0.0277293");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0326659, 0.0325341, 0.0326763, 0.0331028, 0.0340951");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00144667;
      rise_capacitance : 0.00152556;
      fall_capacitance : 0.00136778;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0851632, -0.159329, -0.163361", \
            "0.0823173, -0.00252293, -0.00996733", \
            "0.36235, 0.255569, 0.242355" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0944002, -0.163664, -0.167085", \
            "-0.161177, -0.233161, -0.233161", \
            "-0.22044, -0.297046, -0.293755" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.152041, 0.218651, 0.223027", \
            "0.0811195, 0.145456, 0.149962", \
            "0.0313526, 0.0913526, 0.100058" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.133456, 0.198798, 0.202729", \
            "0.312828, 0.367536, 0.368096", \
            "0.592472, 0.625194, 0.621137" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("4.51763e-06, 2.19975e-06, 5.0669e-06, 4.9842e-06, 5.01885e-06");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000481482, 0.00045486, 0.000436276, 0.000427629, 0.00041987");
        }
      }
    }
  }
}
