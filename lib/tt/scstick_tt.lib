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
          values ("0.144925, 0.116163, 0.0771371");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.34314, 0.48214, 0.72664");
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
            "-0.073014, -0.147379, -0.151255", \
            "0.0826994, -0.00146658, -0.00832275", \
            "0.362759, 0.255399, 0.242388" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.094288, -0.163572, -0.166966", \
            "-0.161279, -0.233243, -0.233243", \
            "-0.22075, -0.297311, -0.293962" \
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
            "0.156692, 0.223118, 0.227043", \
            "0.0886583, 0.152833, 0.158124", \
            "0.0309272, 0.0909272, 0.0996633" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.133619, 0.199063, 0.202976", \
            "0.313157, 0.36785, 0.368485", \
            "0.593092, 0.625744, 0.621881" \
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
  cell (ddff_slp_1) {
    area : 81.648;
    cell_footprint : "ddff";
    cell_leakage_power : 480.527;
    leakage_power () {
      value : 461.093;
      when : "!CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 476.37;
      when : "!CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 503.225;
      when : "!CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 518.504;
      when : "!CLK&D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 473.711;
      when : "CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 461.272;
      when : "CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 488.767;
      when : "CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 461.273;
      when : "CLK&D&SLEEP_B&Q";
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
            "0.255016, 0.329852, 0.462781, 0.600758, 0.830456", \
            "0.281048, 0.355883, 0.488819, 0.626796, 0.856487", \
            "0.312446, 0.387276, 0.520163, 0.658146, 0.887847", \
            "0.327964, 0.402847, 0.535751, 0.673749, 0.903452", \
            "0.328911, 0.403772, 0.536699, 0.674676, 0.904368" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0330569, 0.132605, 0.320146, 0.516112, 0.84278", \
            "0.0331076, 0.132603, 0.320157, 0.516119, 0.842773", \
            "0.0329211, 0.132587, 0.320143, 0.516108, 0.842791", \
            "0.033155, 0.132585, 0.320146, 0.516131, 0.842804", \
            "0.033143, 0.132594, 0.320147, 0.516122, 0.842786" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.390814, 0.448596, 0.542141, 0.638275, 0.797933", \
            "0.416952, 0.474762, 0.568305, 0.664432, 0.824089", \
            "0.448381, 0.506218, 0.599765, 0.695904, 0.855561", \
            "0.464142, 0.522, 0.615538, 0.711679, 0.871337", \
            "0.464898, 0.52274, 0.616282, 0.712411, 0.872069" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0301892, 0.0850806, 0.191166, 0.302822, 0.489149", \
            "0.0301316, 0.0851428, 0.191143, 0.302829, 0.489104", \
            "0.0301192, 0.0850649, 0.191207, 0.302814, 0.48917", \
            "0.029886, 0.085134, 0.191216, 0.302828, 0.489198", \
            "0.03002, 0.085165, 0.191167, 0.302836, 0.489156" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0400881, 0.0417231, 0.0436869, 0.0455763, 0.0486592", \
            "0.0397849, 0.0414445, 0.0434132, 0.045305, 0.0483891", \
            "0.0398591, 0.0415043, 0.043467, 0.0453552, 0.0484393", \
            "0.0402198, 0.0418799, 0.0438424, 0.0457317, 0.0488158", \
            "0.0412287, 0.0428532, 0.0448103, 0.046696, 0.0497765" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0361763, 0.0400067, 0.0452425, 0.0504532, 0.0590319", \
            "0.0358569, 0.0397357, 0.0449713, 0.0501813, 0.0587584", \
            "0.0359982, 0.0398632, 0.0450969, 0.0503068, 0.0588849", \
            "0.0363925, 0.0402559, 0.0454898, 0.050699, 0.0592761", \
            "0.0374731, 0.0413004, 0.0465308, 0.0517383, 0.0603139" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00258945;
      rise_capacitance : 0.00262033;
      fall_capacitance : 0.00255858;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.202138, 0.135086, 0.0827443");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.36, 0.496731, 0.737981");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.020877, 0.0206096, 0.0207409, 0.0211363, 0.0221821");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0231797, 0.0230368, 0.0231817, 0.0235859, 0.0245886");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0290968, 0.02882, 0.0289079, 0.029252, 0.0302502");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0347049, 0.0345616, 0.0347092, 0.0351218, 0.0361222");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00143899;
      rise_capacitance : 0.00151778;
      fall_capacitance : 0.00136021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0772506, -0.154752, -0.160385", \
            "0.0760199, -0.0110964, -0.0190077", \
            "0.353067, 0.241144, 0.226908" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.11, -0.18, -0.184591", \
            "-0.189978, -0.261917, -0.264428", \
            "-0.24972, -0.324766, -0.325407" \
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
            "0.211747, 0.27948, 0.284549", \
            "0.141082, 0.206934, 0.212494", \
            "0.081451, 0.144573, 0.152202" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.139724, 0.206116, 0.211297", \
            "0.31812, 0.37395, 0.375789", \
            "0.59543, 0.627006, 0.62433" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-9.14295e-06, -1.14894e-05, -8.61879e-06, -8.69638e-06, -8.66957e-06");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00049473, 0.000467977, 0.000449391, 0.000440756, 0.000432994");
        }
      }
    }
    pin (SLEEP_B) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00464973;
      rise_capacitance : 0.00460678;
      fall_capacitance : 0.00469268;
    }
  }
  cell (dice_ddff_1) {
    area : 215.914;
    cell_footprint : "ddff";
    cell_leakage_power : 1190.31;
    leakage_power () {
      value : 953.867;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 896.122;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 973.995;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 916.25;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 1435.93;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1454.13;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 1438.03;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1454.12;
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
            "0.516321, 0.600156, 0.73026, 0.864744, 1.08126", \
            "0.541916, 0.625755, 0.755864, 0.890338, 1.10685", \
            "0.572756, 0.656597, 0.786691, 0.921119, 1.13765", \
            "0.587782, 0.671614, 0.801704, 0.936113, 1.15266", \
            "0.58778, 0.67166, 0.80177, 0.93618, 1.15273" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.034113, 0.122081, 0.304451, 0.492721, 0.816306", \
            "0.034152, 0.122065, 0.304451, 0.492731, 0.816305", \
            "0.034125, 0.122101, 0.304366, 0.49269, 0.816297", \
            "0.034154, 0.121957, 0.304382, 0.492712, 0.816305", \
            "0.034142, 0.12211, 0.30436, 0.49269, 0.81629" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.461691, 0.52834, 0.609128, 0.687077, 0.814994", \
            "0.48679, 0.553444, 0.634232, 0.712186, 0.840103", \
            "0.515819, 0.582608, 0.663395, 0.74134, 0.86925", \
            "0.529579, 0.596265, 0.677061, 0.755012, 0.882928", \
            "0.529404, 0.596188, 0.67699, 0.75493, 0.88284" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.031092, 0.081935, 0.173134, 0.272828, 0.462545", \
            "0.031089, 0.081929, 0.17313, 0.272842, 0.462542", \
            "0.030156, 0.081947, 0.173198, 0.272818, 0.462527", \
            "0.030479, 0.08198, 0.173157, 0.272828, 0.462559", \
            "0.030294, 0.081985, 0.173214, 0.272816, 0.46259" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.182224, 0.186012, 0.186236, 0.186326, 0.18639", \
            "0.182878, 0.185596, 0.185812, 0.1859, 0.185964", \
            "0.18513, 0.185939, 0.186129, 0.186217, 0.18628", \
            "0.186531, 0.186737, 0.18691, 0.186998, 0.187061", \
            "0.188716, 0.188771, 0.18893, 0.189014, 0.189075" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.157096, 0.161515, 0.161748, 0.161826, 0.161885", \
            "0.157882, 0.161036, 0.161258, 0.161334, 0.161394", \
            "0.160298, 0.161276, 0.161466, 0.161542, 0.1616", \
            "0.161672, 0.161994, 0.162161, 0.162235, 0.162292", \
            "0.163948, 0.164059, 0.164211, 0.16428, 0.164336" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00482461;
      rise_capacitance : 0.00488484;
      fall_capacitance : 0.00476439;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.19881, 0.142887, 0.103403");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.597507, 0.708009, 0.876581");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.113562, 0.115888, 0.119884, 0.121685, 0.12398");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0654555, 0.0637133, 0.0611424, 0.0610748, 0.0628275");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.146705, 0.14896, 0.152532, 0.154305, 0.156474");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0894982, 0.0879611, 0.0859419, 0.0860289, 0.0878486");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00168923;
      rise_capacitance : 0.00176307;
      fall_capacitance : 0.0016154;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.101237, -0.173922, -0.179012", \
            "0.0910122, 0.0141542, 0.00582693", \
            "0.421602, 0.3363, 0.322754" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.130307, -0.200751, -0.204805", \
            "-0.25715, -0.32943, -0.331025", \
            "-0.391242, -0.470174, -0.467928" \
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
            "0.210526, 0.274367, 0.279088", \
            "0.0865858, 0.147658, 0.153592", \
            "-0.0472121, 0.00770252, 0.0183211" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.190225, 0.258043, 0.262522", \
            "0.385604, 0.450566, 0.452761", \
            "0.715294, 0.77223, 0.769516" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.000167126, -0.000165254, -0.000164913, -0.000164853, -0.00016483");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000214538, 0.000172647, 0.000168754, 0.000167965, 0.000167461");
        }
      }
    }
  }
}
