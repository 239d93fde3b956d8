/* scstick_ff: scstick cells at ff_1p32V_m40C.
   Written by scstick char and scstick char --merge from ngspice runs on the
   netlists that signoff extract wrote; do not edit. */

library (scstick_ff) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ff_1p32V_m40C;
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
    cell_leakage_power : 899.389;
    leakage_power () {
      value : 655.24;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 837.172;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 799.255;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 981.186;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 787.02;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 1172.12;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 790.999;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 1172.12;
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
            "0.16521, 0.213153, 0.297868, 0.385779, 0.532092", \
            "0.182586, 0.230645, 0.315335, 0.403261, 0.549588", \
            "0.195028, 0.242967, 0.327678, 0.415594, 0.561911", \
            "0.191456, 0.239553, 0.324299, 0.4122, 0.558521", \
            "0.162714, 0.210843, 0.295585, 0.383487, 0.529817" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0231, 0.0860027, 0.206413, 0.332137, 0.541722", \
            "0.0229088, 0.0861208, 0.206397, 0.332128, 0.541741", \
            "0.0230932, 0.0860432, 0.20641, 0.332143, 0.541732", \
            "0.022967, 0.0860817, 0.206342, 0.332127, 0.541733", \
            "0.022946, 0.086093, 0.206335, 0.332089, 0.541744" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.205323, 0.244006, 0.306385, 0.370485, 0.476948", \
            "0.22246, 0.261184, 0.323567, 0.387673, 0.494132", \
            "0.23545, 0.274126, 0.336516, 0.400623, 0.507091", \
            "0.232147, 0.270701, 0.33309, 0.397195, 0.503656", \
            "0.202466, 0.24105, 0.30344, 0.367547, 0.474012" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0216789, 0.0589247, 0.131853, 0.208728, 0.337305", \
            "0.0214605, 0.0589153, 0.131848, 0.208748, 0.337308", \
            "0.0216803, 0.0588865, 0.131827, 0.208711, 0.337313", \
            "0.0209738, 0.0585957, 0.131739, 0.2088, 0.337281", \
            "0.02063, 0.058652, 0.131748, 0.208801, 0.337285" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0475236, 0.0496449, 0.0521812, 0.0546235, 0.0586134", \
            "0.0476101, 0.0498615, 0.0524187, 0.0548728, 0.0588654", \
            "0.0484202, 0.0504801, 0.0530137, 0.0554547, 0.059442", \
            "0.0498273, 0.0520744, 0.0546263, 0.0570699, 0.0610586", \
            "0.0538373, 0.0559882, 0.0585274, 0.0609684, 0.0649557" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0417152, 0.046898, 0.0538894, 0.0608629, 0.0723556", \
            "0.0419588, 0.0469515, 0.0539407, 0.0609148, 0.0724065", \
            "0.042573, 0.0476918, 0.0546774, 0.0616502, 0.0731429", \
            "0.0443976, 0.0494276, 0.0564183, 0.0633912, 0.0748832", \
            "0.0481783, 0.0531623, 0.0601453, 0.0671167, 0.0786077" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00267325;
      rise_capacitance : 0.00270617;
      fall_capacitance : 0.00264033;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.0905, 0.0412372, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.211998, 0.355415, 0.587915");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0193297, 0.0193102, 0.0201117, 0.0218023, 0.0255248");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0229304, 0.0229107, 0.0238328, 0.0255961, 0.0291003");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0326051, 0.032544, 0.0332385, 0.0349169, 0.0386724");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0399439, 0.03993, 0.0408638, 0.0426484, 0.0461629");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00156796;
      rise_capacitance : 0.00170277;
      fall_capacitance : 0.00143315;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0491398, -0.0806657, -0.0465433", \
            "0.0957461, 0.0530228, 0.0925844", \
            "0.341651, 0.280979, 0.328099" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0642937, -0.0940333, -0.0602735", \
            "-0.0985885, -0.128521, -0.0865253", \
            "-0.126558, -0.156465, -0.102492" \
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
            "0.0863589, 0.116025, 0.0842814", \
            "0.0523245, 0.0807297, 0.0537444", \
            "0.0361738, 0.0645724, 0.0517894" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.0895, 0.117833, 0.0876147", \
            "0.24802, 0.26567, 0.239925", \
            "0.493808, 0.493808, 0.477017" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000621831, 0.000618754, 0.000625659, 0.000626355, 0.000626519");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000576102, 0.00054455, 0.000521879, 0.000511742, 0.000502929");
        }
      }
    }
  }
  cell (ddff_slp_1) {
    area : 81.648;
    cell_footprint : "ddff";
    cell_leakage_power : 960.337;
    leakage_power () {
      value : 699.916;
      when : "!CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 907.593;
      when : "!CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 843.93;
      when : "!CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 1051.61;
      when : "!CLK&D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 858.464;
      when : "CLK&!D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 1229.37;
      when : "CLK&!D&SLEEP_B&Q";
    }
    leakage_power () {
      value : 862.442;
      when : "CLK&D&SLEEP_B&!Q";
    }
    leakage_power () {
      value : 1229.38;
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
            "0.16982, 0.217919, 0.30265, 0.390563, 0.536914", \
            "0.187802, 0.235675, 0.320451, 0.408367, 0.554709", \
            "0.200345, 0.248453, 0.333197, 0.42111, 0.567451", \
            "0.197568, 0.245558, 0.33026, 0.418199, 0.56454", \
            "0.169648, 0.217667, 0.302365, 0.390308, 0.536664" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0230786, 0.0861311, 0.206323, 0.332091, 0.541743", \
            "0.0231193, 0.0859795, 0.206371, 0.332118, 0.541749", \
            "0.0230166, 0.0860638, 0.20634, 0.332098, 0.541742", \
            "0.0230232, 0.0860977, 0.206395, 0.332099, 0.54178", \
            "0.022941, 0.086118, 0.206383, 0.33214, 0.541773" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.248185, 0.28703, 0.349531, 0.413687, 0.520183", \
            "0.265975, 0.304682, 0.367187, 0.431339, 0.537835", \
            "0.279021, 0.317806, 0.380312, 0.444467, 0.550966", \
            "0.276032, 0.314868, 0.377367, 0.441516, 0.548016", \
            "0.247362, 0.286194, 0.348692, 0.412841, 0.519346" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0214914, 0.0589435, 0.131861, 0.208782, 0.337286", \
            "0.020892, 0.0586901, 0.131756, 0.208809, 0.337254", \
            "0.0208707, 0.0587778, 0.131791, 0.208807, 0.337269", \
            "0.0218309, 0.0590131, 0.131893, 0.208754, 0.337295", \
            "0.021836, 0.059009, 0.131892, 0.208728, 0.337295" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0491348, 0.0513384, 0.0538997, 0.0563525, 0.0603516", \
            "0.0492694, 0.0513781, 0.0539233, 0.0563801, 0.0603752", \
            "0.0498317, 0.0517937, 0.0543388, 0.056785, 0.0607788", \
            "0.0515173, 0.0537623, 0.0563263, 0.0587778, 0.0627742", \
            "0.0552159, 0.0572206, 0.0597574, 0.0622023, 0.0661961" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.0439201, 0.0488874, 0.0559206, 0.0629129, 0.0744203", \
            "0.0435589, 0.0488143, 0.0558527, 0.0628466, 0.0743536", \
            "0.0442542, 0.0495469, 0.0565863, 0.0635803, 0.0750892", \
            "0.04615, 0.0512955, 0.058328, 0.0653189, 0.0768254", \
            "0.0497172, 0.0549324, 0.0619665, 0.0689574, 0.0804642" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00267997;
      rise_capacitance : 0.00271233;
      fall_capacitance : 0.00264761;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.124109, 0.0522757, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.222246, 0.363496, 0.594746");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0251137, 0.0250512, 0.0257711, 0.0275316, 0.0311708");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0282717, 0.0282753, 0.0292169, 0.0308951, 0.0345637");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0357854, 0.0356924, 0.036313, 0.0380536, 0.0416839");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0424056, 0.0424116, 0.0433824, 0.0450678, 0.0487332");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.0015603;
      rise_capacitance : 0.001695;
      fall_capacitance : 0.00142559;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0538898, -0.0877056, -0.0533834", \
            "0.0855458, 0.0406465, 0.080061", \
            "0.323267, 0.258657, 0.307752" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0749782, -0.105478, -0.073761", \
            "-0.116023, -0.146793, -0.109766", \
            "-0.138645, -0.169768, -0.125906" \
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
            "0.121817, 0.151942, 0.121002", \
            "0.0830484, 0.112334, 0.0846603", \
            "0.0718288, 0.102069, 0.0820693" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.0943203, 0.123469, 0.0937066", \
            "0.247669, 0.266351, 0.242142", \
            "0.485374, 0.484363, 0.470241" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000604917, 0.000601525, 0.000608597, 0.00060928, 0.000609426");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000592145, 0.000560438, 0.000537768, 0.000527643, 0.000518829");
        }
      }
    }
    pin (SLEEP_B) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00475052;
      rise_capacitance : 0.0046991;
      fall_capacitance : 0.00480195;
    }
  }
  cell (dice_ddff_1) {
    area : 208.656;
    cell_footprint : "ddff";
    cell_leakage_power : 2598.78;
    leakage_power () {
      value : 1721.51;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1576.33;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1726.75;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1581.58;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 3397.19;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 3694.66;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 3397.57;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 3694.66;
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
            "0.398516, 0.539215, 0.631163, 0.714877, 0.855524", \
            "0.419213, 0.567632, 0.658929, 0.7424, 0.882871", \
            "0.441311, 0.60826, 0.696997, 0.779806, 0.9198", \
            "0.446917, 0.624511, 0.711051, 0.793359, 0.932973", \
            "0.424065, 0.604334, 0.6898, 0.77187, 0.91135" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.066985, 0.156877, 0.21495, 0.324643, 0.52876", \
            "0.07624, 0.162589, 0.215365, 0.324753, 0.528812", \
            "0.142293, 0.174909, 0.215804, 0.324837, 0.528844", \
            "0.188152, 0.180412, 0.215562, 0.324843, 0.528837", \
            "0.201735, 0.180749, 0.215309, 0.324713, 0.52879" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.360915, 0.42978, 0.498195, 0.55455, 0.642684", \
            "0.378257, 0.447295, 0.515609, 0.571935, 0.660071", \
            "0.391202, 0.460488, 0.528475, 0.58475, 0.672865", \
            "0.389352, 0.458876, 0.526566, 0.582785, 0.670886", \
            "0.365605, 0.435445, 0.50257, 0.558697, 0.64677" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.034869, 0.083825, 0.140808, 0.202805, 0.315136", \
            "0.035007, 0.083722, 0.140542, 0.202726, 0.315099", \
            "0.035342, 0.083707, 0.140252, 0.202511, 0.315032", \
            "0.035737, 0.083716, 0.13995, 0.202315, 0.314981", \
            "0.036259, 0.083341, 0.139108, 0.201976, 0.314837" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.234725, 0.229553, 0.228959, 0.22884, 0.228765", \
            "0.23625, 0.230284, 0.229549, 0.229381, 0.229266", \
            "0.241922, 0.234159, 0.233015, 0.232704, 0.232473", \
            "0.247903, 0.239059, 0.2376, 0.237164, 0.236832", \
            "0.255956, 0.246741, 0.245143, 0.244652, 0.244275" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.193608, 0.192679, 0.192674, 0.192717, 0.192771", \
            "0.193443, 0.192515, 0.192508, 0.192543, 0.192595", \
            "0.19512, 0.194167, 0.194153, 0.194193, 0.194244", \
            "0.198497, 0.197515, 0.197491, 0.197527, 0.197575", \
            "0.206006, 0.20495, 0.204913, 0.204944, 0.204988" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00500413;
      rise_capacitance : 0.00506673;
      fall_capacitance : 0.00494153;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.229345, 0.131458, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.730349, 0.942637, 1.17932");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.138507, 0.138319, 0.140006, 0.143179, 0.150312");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0720506, 0.0720907, 0.0739989, 0.0772427, 0.0843269");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.176686, 0.176678, 0.178264, 0.181513, 0.188248");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.102889, 0.102934, 0.104939, 0.108217, 0.115393");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00176408;
      rise_capacitance : 0.00183591;
      fall_capacitance : 0.00169226;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0367977, -0.0636205, -0.0292489", \
            "0.241944, 0.223191, 0.254161", \
            "0.70054, 0.699454, 0.729295" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0808464, -0.111757, -0.0790877", \
            "-0.130838, -0.16036, -0.121556", \
            "-0.148901, -0.178554, -0.131387" \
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
            "0.161222, 0.190706, 0.161167", \
            "0.112383, 0.141601, 0.115992", \
            "0.0945751, 0.125306, 0.108562" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.145016, 0.177856, 0.147359", \
            "0.402713, 0.444137, 0.413344", \
            "0.862177, 0.919147, 0.887716" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.000202872, -0.000199236, -0.00019962, -0.000199523, -0.000199505");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000256739, 0.00020435, 0.000201815, 0.000201407, 0.000201125");
        }
      }
    }
  }
}
