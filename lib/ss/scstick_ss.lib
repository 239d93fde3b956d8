/* scstick_ss: scstick cells at ss_1p08V_125C.
   Written by scstick char and scstick char --merge from ngspice runs on the
   netlists that signoff extract wrote; do not edit. */

library (scstick_ss) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
    cell_leakage_power : 2115.4;
    leakage_power () {
      value : 2535.9;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 2048.88;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 2653.29;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 2166.28;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 2251.62;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1458.46;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 2350.29;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1458.46;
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
            "0.394511, 0.511654, 0.719696, 0.935768, 1.29552", \
            "0.427279, 0.544449, 0.752499, 0.968563, 1.32832", \
            "0.478853, 0.596063, 0.804101, 1.02016, 1.37992", \
            "0.514171, 0.631327, 0.839362, 1.05544, 1.4152", \
            "0.54505, 0.662198, 0.870252, 1.08631, 1.44607" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0501574, 0.204621, 0.494533, 0.797333, 1.30204", \
            "0.0501251, 0.204627, 0.494536, 0.797322, 1.30204", \
            "0.0503746, 0.204589, 0.494525, 0.797321, 1.30204", \
            "0.049972, 0.204633, 0.494531, 0.797337, 1.30204", \
            "0.049999, 0.204624, 0.49451, 0.797329, 1.30203" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.519778, 0.609956, 0.758992, 0.912895, 1.16879", \
            "0.552541, 0.642752, 0.791793, 0.945692, 1.2016", \
            "0.604435, 0.694651, 0.843695, 0.997593, 1.2535", \
            "0.640204, 0.730392, 0.879436, 1.03334, 1.28924", \
            "0.671831, 0.762023, 0.911068, 1.06497, 1.32088" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0445513, 0.135386, 0.309023, 0.491421, 0.795798", \
            "0.0445922, 0.135395, 0.30906, 0.491431, 0.795836", \
            "0.0446391, 0.135418, 0.309057, 0.491421, 0.795848", \
            "0.044707, 0.135336, 0.309019, 0.49143, 0.795844", \
            "0.044574, 0.13539, 0.30905, 0.49142, 0.795852" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0314127, 0.0326679, 0.0341568, 0.0355887, 0.0379277", \
            "0.0312741, 0.0325241, 0.0340128, 0.0354458, 0.0377848", \
            "0.0311388, 0.0323871, 0.0338736, 0.0353065, 0.0376466", \
            "0.0311911, 0.0324382, 0.033923, 0.035357, 0.0376981", \
            "0.0314893, 0.0327269, 0.0342086, 0.0356404, 0.0379826" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0275482, 0.0302396, 0.0338568, 0.0374811, 0.0434608", \
            "0.0274133, 0.0301014, 0.0337184, 0.0373432, 0.0433248", \
            "0.0273281, 0.0299967, 0.0336121, 0.0372359, 0.0432174", \
            "0.0274142, 0.0300778, 0.0336907, 0.0373137, 0.0432948", \
            "0.0277631, 0.0304108, 0.0340206, 0.0376424, 0.0436224" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.002479;
      rise_capacitance : 0.0024894;
      fall_capacitance : 0.00246859;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.238811, 0.208986, 0.216963");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.56782, 0.694466, 0.971652");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0133244, 0.0131885, 0.0130906, 0.0131809, 0.0135165");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0153753, 0.0152099, 0.0151568, 0.0152415, 0.0155457");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0214077, 0.021262, 0.0211302, 0.0211848, 0.0214765");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0260036, 0.025847, 0.0258077, 0.025908, 0.0262251");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00135971;
      rise_capacitance : 0.00141132;
      fall_capacitance : 0.0013081;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.116539, -0.234959, -0.281525", \
            "0.0500647, -0.0735688, -0.121507", \
            "0.35459, 0.206487, 0.146987" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.141309, -0.253318, -0.296514", \
            "-0.236824, -0.351677, -0.394135", \
            "-0.317108, -0.438604, -0.480289" \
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
            "0.261257, 0.367282, 0.409772", \
            "0.165233, 0.268261, 0.310293", \
            "0.079946, 0.178456, 0.220606" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.2105, 0.315236, 0.356717", \
            "0.407079, 0.5036, 0.541234", \
            "0.718736, 0.794212, 0.822334" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.00018881, -0.000189231, -0.000189011, -0.000188977, -0.000188906");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.00039744, 0.000368988, 0.000352949, 0.000345419, 0.000338557");
        }
      }
    }
  }
  cell (ddff_slp_1) {
    area : 81.648;
    cell_footprint : "ddff";
    cell_leakage_power : 2245.91;
    leakage_power () {
      value : 2611.18;
      when : "!CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 2169.38;
      when : "!CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 2728.58;
      when : "!CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 2286.77;
      when : "!CLK&D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 2467.87;
      when : "CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 1568.46;
      when : "CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 2566.55;
      when : "CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 1568.46;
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
            "0.406982, 0.524032, 0.732102, 0.948197, 1.30798", \
            "0.43998, 0.557014, 0.765089, 0.981201, 1.34099", \
            "0.492323, 0.609358, 0.81745, 1.03356, 1.39335", \
            "0.528262, 0.64532, 0.853395, 1.06949, 1.42929", \
            "0.560365, 0.677435, 0.885506, 1.1016, 1.4614" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0503733, 0.20461, 0.494487, 0.797316, 1.30202", \
            "0.0502019, 0.204643, 0.494522, 0.797326, 1.30204", \
            "0.0499517, 0.204651, 0.494532, 0.797318, 1.30205", \
            "0.050296, 0.204589, 0.494526, 0.797319, 1.30205", \
            "0.050405, 0.204573, 0.494519, 0.797318, 1.30205" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.629775, 0.720143, 0.869375, 1.02336, 1.27933", \
            "0.662719, 0.753119, 0.902368, 1.05635, 1.31231", \
            "0.715236, 0.805643, 0.954892, 1.10887, 1.36484", \
            "0.751593, 0.841979, 0.991226, 1.14521, 1.40118", \
            "0.78426, 0.874639, 1.02388, 1.17786, 1.43384" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0447868, 0.135476, 0.309066, 0.491418, 0.795785", \
            "0.0447992, 0.13549, 0.309097, 0.491437, 0.795807", \
            "0.044845, 0.1355, 0.309108, 0.491433, 0.795819", \
            "0.044869, 0.135489, 0.309072, 0.491411, 0.795822", \
            "0.04493, 0.13546, 0.309094, 0.491429, 0.795816" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.032285, 0.0335302, 0.0350271, 0.0364632, 0.0388063", \
            "0.0321384, 0.033385, 0.0348809, 0.0363192, 0.0386623", \
            "0.0320167, 0.0332584, 0.0347524, 0.0361907, 0.0385349", \
            "0.0320692, 0.0333132, 0.034805, 0.0362433, 0.0385896", \
            "0.0323655, 0.0335982, 0.0350862, 0.0365234, 0.0388698" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0286477, 0.0313638, 0.0350083, 0.0386432, 0.0446327", \
            "0.0285181, 0.0312239, 0.0348685, 0.0385036, 0.0444932", \
            "0.0284236, 0.0311204, 0.0347624, 0.0383967, 0.0443861", \
            "0.0285378, 0.031207, 0.034846, 0.0384796, 0.0444685", \
            "0.0288706, 0.0315379, 0.0351726, 0.0388039, 0.0447924" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00248594;
      rise_capacitance : 0.00249671;
      fall_capacitance : 0.00247517;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.330293, 0.244833, 0.224014");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.597296, 0.721758, 0.991258");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.016986, 0.016852, 0.0167681, 0.0168694, 0.0172115");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0189251, 0.0187507, 0.0186836, 0.0187653, 0.0190784");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0234104, 0.0232649, 0.0231406, 0.0231989, 0.0234923");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0276407, 0.0274743, 0.0274287, 0.0275207, 0.0278334");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00135204;
      rise_capacitance : 0.00140354;
      fall_capacitance : 0.00130054;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.122518, -0.244877, -0.294436", \
            "0.04297, -0.0832691, -0.134257", \
            "0.343742, 0.1907, 0.128093" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.167407, -0.27897, -0.323016", \
            "-0.280266, -0.394, -0.437924", \
            "-0.368624, -0.486527, -0.529931" \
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
            "0.353247, 0.460721, 0.504482", \
            "0.251363, 0.356768, 0.399999", \
            "0.165748, 0.267322, 0.310492" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.220043, 0.326197, 0.369172", \
            "0.416437, 0.514767, 0.55343", \
            "0.725579, 0.801266, 0.830424" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.000199751, -0.000200167, -0.000199956, -0.000199915, -0.00019985");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000408137, 0.000379621, 0.000363581, 0.000356053, 0.000349193");
        }
      }
    }
    pin (SLEEP_B) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00455193;
      rise_capacitance : 0.00450889;
      fall_capacitance : 0.00459497;
    }
  }
  cell (dice_ddff_1) {
    area : 215.914;
    cell_footprint : "ddff";
    cell_leakage_power : 4386.31;
    leakage_power () {
      value : 5161.54;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 4982.18;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 5294.19;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 5114.83;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 3858.04;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 3401.9;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 3875.95;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 3401.87;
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
            "0.837571, 0.96943, 1.17312, 1.38435, 1.72476", \
            "0.870226, 1.00211, 1.20578, 1.41702, 1.75745", \
            "0.921822, 1.0537, 1.25737, 1.4686, 1.80899", \
            "0.957144, 1.08903, 1.29273, 1.50396, 1.8443", \
            "0.98816, 1.12012, 1.32379, 1.53503, 1.87533" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.054457, 0.189942, 0.472814, 0.762006, 1.26103", \
            "0.05439, 0.189857, 0.472852, 0.762037, 1.26102", \
            "0.054556, 0.189908, 0.472851, 0.76203, 1.26103", \
            "0.054601, 0.189985, 0.472819, 0.761994, 1.26103", \
            "0.05449, 0.18995, 0.47283, 0.762, 1.26103" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.741703, 0.851563, 0.985578, 1.11551, 1.3287", \
            "0.773736, 0.883623, 1.01763, 1.14757, 1.36077", \
            "0.823097, 0.933017, 1.06704, 1.19698, 1.41017", \
            "0.856539, 0.966453, 1.10047, 1.23042, 1.44362", \
            "0.88589, 0.99582, 1.12985, 1.25979, 1.473" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.051549, 0.135104, 0.286207, 0.450926, 0.759671", \
            "0.05123, 0.135096, 0.286187, 0.450927, 0.759497", \
            "0.051579, 0.135067, 0.286199, 0.45091, 0.759267", \
            "0.051226, 0.135121, 0.286206, 0.450919, 0.759089", \
            "0.05159, 0.13512, 0.28617, 0.45092, 0.75893" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.123022, 0.143436, 0.148126, 0.148237, 0.148282", \
            "0.123454, 0.144263, 0.147927, 0.148036, 0.148082", \
            "0.126305, 0.146127, 0.147819, 0.147917, 0.147963", \
            "0.132281, 0.147363, 0.148036, 0.148123, 0.14817", \
            "0.147219, 0.148492, 0.148724, 0.148801, 0.148848" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.10257, 0.123064, 0.128278, 0.128402, 0.128469", \
            "0.102926, 0.123851, 0.128037, 0.128157, 0.128223", \
            "0.105592, 0.125825, 0.127803, 0.127908, 0.127972", \
            "0.111535, 0.127194, 0.127966, 0.128056, 0.128118", \
            "0.126864, 0.128369, 0.128617, 0.128691, 0.128749" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00462455;
      rise_capacitance : 0.00465283;
      fall_capacitance : 0.00459626;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.315653, 0.251638, 0.249555");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.981116, 1.0861, 1.26413");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0698775, 0.0701545, 0.0726089, 0.0779582, 0.0949307");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0600379, 0.0621518, 0.0663825, 0.0647717, 0.0503876");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.096922, 0.0972288, 0.0997818, 0.10522, 0.121783");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0772235, 0.0799959, 0.0847705, 0.0832695, 0.0692114");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00162525;
      rise_capacitance : 0.00169695;
      fall_capacitance : 0.00155354;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.161003, -0.277183, -0.323626", \
            "0.0269865, -0.0917893, -0.139877", \
            "0.378111, 0.250983, 0.196287" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.199871, -0.31203, -0.356703", \
            "-0.357109, -0.471349, -0.51483", \
            "-0.510087, -0.631788, -0.675822" \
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
            "0.342099, 0.444424, 0.486432", \
            "0.193276, 0.29212, 0.333124", \
            "0.0391862, 0.131519, 0.172483" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.30756, 0.414261, 0.457339", \
            "0.500783, 0.606862, 0.648925", \
            "0.847952, 0.947332, 0.984389" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.000135332, -0.000133086, -0.000133447, -0.00013338, -0.000133303");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000199502, 0.00015009, 0.00014213, 0.000140362, 0.000139362");
        }
      }
    }
  }
}
