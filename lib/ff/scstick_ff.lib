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
          values ("0.0909385, 0.0409385, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.212229, 0.3553, 0.5878");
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
            "-0.0453276, -0.077614, -0.0430222", \
            "0.0959158, 0.0532023, 0.0921385", \
            "0.342517, 0.281084, 0.328632" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0646312, -0.0944301, -0.0607208", \
            "-0.100599, -0.130142, -0.0885815", \
            "-0.130599, -0.160447, -0.107179" \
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
            "0.095353, 0.124398, 0.0929636", \
            "0.0593895, 0.0881279, 0.0623559", \
            "0.0313671, 0.0605694, 0.0466134" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.0895, 0.11805, 0.0873813", \
            "0.248393, 0.266541, 0.240426", \
            "0.49462, 0.49412, 0.477565" \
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
          values ("0.125989, 0.0524849, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.2225, 0.36375, 0.594375");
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
            "-0.0495423, -0.0836337, -0.0491678", \
            "0.0859137, 0.0411677, 0.0808567", \
            "0.323976, 0.259303, 0.308364" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0750121, -0.106082, -0.0739868", \
            "-0.11689, -0.147612, -0.110745", \
            "-0.14, -0.171415, -0.128043" \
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
            "0.129136, 0.158814, 0.128342", \
            "0.0931003, 0.122837, 0.0954063", \
            "0.0711783, 0.100738, 0.0802377" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.0936975, 0.123305, 0.0934524", \
            "0.247648, 0.266272, 0.242055", \
            "0.485634, 0.484501, 0.470244" \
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
    area : 215.914;
    cell_footprint : "ddff";
    cell_leakage_power : 3049.77;
    leakage_power () {
      value : 1720.08;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 1574.91;
      when : "!CLK&!D&Q";
    }
    leakage_power () {
      value : 1725.33;
      when : "!CLK&D&!Q";
    }
    leakage_power () {
      value : 1580.15;
      when : "!CLK&D&Q";
    }
    leakage_power () {
      value : 4300.6;
      when : "CLK&!D&!Q";
    }
    leakage_power () {
      value : 4598.06;
      when : "CLK&!D&Q";
    }
    leakage_power () {
      value : 4300.97;
      when : "CLK&D&!Q";
    }
    leakage_power () {
      value : 4598.07;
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
            "0.340525, 0.395336, 0.478087, 0.56304, 0.700123", \
            "0.357892, 0.412724, 0.495469, 0.580428, 0.717528", \
            "0.370297, 0.425107, 0.507852, 0.592754, 0.729876", \
            "0.366701, 0.421692, 0.504496, 0.589361, 0.726508", \
            "0.338477, 0.393468, 0.476269, 0.561169, 0.69829" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.022945, 0.07933, 0.19486, 0.315294, 0.522484", \
            "0.023092, 0.079328, 0.194832, 0.315303, 0.522483", \
            "0.023059, 0.079241, 0.194768, 0.315285, 0.522477", \
            "0.023527, 0.079569, 0.194819, 0.315227, 0.522447", \
            "0.023491, 0.079561, 0.194864, 0.315271, 0.522459" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.301398, 0.345816, 0.39975, 0.451839, 0.537771", \
            "0.318004, 0.36254, 0.416484, 0.46859, 0.554499", \
            "0.329323, 0.373752, 0.427691, 0.479774, 0.565722", \
            "0.325558, 0.370239, 0.424193, 0.476281, 0.562212", \
            "0.298786, 0.343513, 0.397458, 0.449576, 0.535495" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.020651, 0.056014, 0.118526, 0.187578, 0.31642", \
            "0.021472, 0.055918, 0.118551, 0.187575, 0.316404", \
            "0.021082, 0.05599, 0.118482, 0.187597, 0.316455", \
            "0.022027, 0.055879, 0.118502, 0.187509, 0.31648", \
            "0.021989, 0.055849, 0.118409, 0.187567, 0.316508" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.231935, 0.231904, 0.23206, 0.23215, 0.232219", \
            "0.231745, 0.231805, 0.23196, 0.232051, 0.232119", \
            "0.233454, 0.233432, 0.233581, 0.233671, 0.233738", \
            "0.236874, 0.236764, 0.236908, 0.236996, 0.237063", \
            "0.243916, 0.243841, 0.243984, 0.244072, 0.244136" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          index_2 ("0.001, 0.0234, 0.0648, 0.108, 0.18");
          values ( \
            "0.200855, 0.200945, 0.201105, 0.201186, 0.201253", \
            "0.20072, 0.200731, 0.200894, 0.200976, 0.201044", \
            "0.2024, 0.202289, 0.202446, 0.202527, 0.202593", \
            "0.205721, 0.205588, 0.205737, 0.205814, 0.205878", \
            "0.212994, 0.212922, 0.213069, 0.213144, 0.213206" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00500397;
      rise_capacitance : 0.0050666;
      fall_capacitance : 0.00494134;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.133257, 0.0641636, 0.001");
        }
        fall_constraint (width_3) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ("0.39186, 0.505433, 0.688633");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.152729, 0.152626, 0.154427, 0.157701, 0.16503");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.0752905, 0.0753927, 0.077294, 0.0805026, 0.0875905");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.190672, 0.190712, 0.192407, 0.19584, 0.202718");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.106057, 0.106161, 0.108141, 0.1114, 0.118536");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 1.263;
      capacitance : 0.00176408;
      rise_capacitance : 0.00183591;
      fall_capacitance : 0.00169224;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0630812, -0.0951626, -0.0625933", \
            "0.125044, 0.0876962, 0.117375", \
            "0.439562, 0.393199, 0.419072" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "-0.0928163, -0.123547, -0.0907216", \
            "-0.197319, -0.227549, -0.187469", \
            "-0.323685, -0.35525, -0.301892" \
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
            "0.129, 0.15744, 0.129276", \
            "0.0270979, 0.055607, 0.0332606", \
            "-0.0989605, -0.0723955, -0.0809838" \
          );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.51636, 1.263");
          index_2 ("0.0186, 0.51636, 1.263");
          values ( \
            "0.129, 0.158679, 0.12759", \
            "0.319034, 0.344525, 0.311357", \
            "0.633417, 0.649821, 0.613853" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("-0.000202845, -0.000199256, -0.00019962, -0.000199523, -0.000199506");
        }
        fall_power (energy_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 0.6408, 1.263");
          values ("0.000257126, 0.00020444, 0.000201839, 0.000201419, 0.000201131");
        }
      }
    }
  }
}
