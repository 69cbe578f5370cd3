/* Test input for tests/test_char_constraints.py: clean.lib with the smallest point of setup_falling
   fall_constraint 10 ps lower and the largest point of setup_falling rise_constraint 10 ps higher,
   by tests/cases/constraints/make_point_cases.py. */
/* Written by ratehalfclock/liberty.py from build/dev/schem; do not edit. */
library (rhc__tt_025C_3v30) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  operating_conditions (tt_025C_3v30) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_3v30;
  voltage_map (VPWR, 3.3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3.3);
  voltage_map (VNB, 0);
  default_max_transition : 3;

  lu_table_template (delay_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }

  power_lut_template (power_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
  }

  lu_table_template (constraint_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 0.3, 1");
    index_2 ("0.03, 0.3, 1");
  }

  cell (rhc_detff_1) {
    /* cells/rhc_detff_1.spice, 1076 simulator runs */
    area : 46.8864;
    cell_leakage_power : 0.182934;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.199309;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.223117;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.199308;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.22308;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.160506;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.14883;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.160492;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.148828;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "D";
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
      related_bias_pin : VPB;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
      related_bias_pin : VNB;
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
      capacitance : 0.00743322;
      rise_capacitance : 0.00853727;
      fall_capacitance : 0.00632918;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.00995024");
        }
        fall_power (scalar) {
          values ("0.059163");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.00989252");
        }
        fall_power (scalar) {
          values ("0.0591555");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0110352, -0.0284424, -0.0612223", \
            "0.144338, 0.117985, 0.101253", \
            "0.448325, 0.436738, 0.504951");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0286133, 0.0122314, 0.0215088", \
            "0.134325, 0.113021, 0.137793", \
            "0.341828, 0.320251, 0.38957");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0583984, 0.0175781, -0.0538574", \
            "0.182772, 0.129647, 0.0554443", \
            "0.477791, 0.422752, 0.390923");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0346094, -0.112695, -0.25804", \
            "0.0823014, -0.00359701, -0.151156", \
            "0.312998, 0.230928, 0.104951");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0476562, 0.0973389, 0.142489", \
            "-0.0911361, -0.061141, -0.0240153", \
            "-0.371312, -0.397371, -0.460685");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.00751953, 0.00563965, -0.00394694", \
            "-0.0961882, -0.0964274, -0.123722", \
            "-0.260397, -0.28716, -0.382521");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0236328, 0.00483398, 0.0725586", \
            "-0.136177, -0.101147, -0.0367432", \
            "-0.391304, -0.382251, -0.367651");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0935547, 0.180029, 0.329395", \
            "0.0130778, 0.0913493, 0.233521", \
            "-0.119279, -0.0716325, 0.019904");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00209247;
      rise_capacitance : 0.00209746;
      fall_capacitance : 0.00208749;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.0398786");
        }
        fall_power (scalar) {
          values ("0.0628924");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.0384858");
        }
        fall_power (scalar) {
          values ("0.0618616");
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.281304, 0.338958, 0.456158, 0.735147, 1.40033", \
            "0.29856, 0.356225, 0.473422, 0.752405, 1.41758", \
            "0.339936, 0.397638, 0.514797, 0.793772, 1.45896", \
            "0.395813, 0.453412, 0.570496, 0.84941, 1.51458", \
            "0.406996, 0.464325, 0.581203, 0.859901, 1.525");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.232235, 0.284846, 0.380111, 0.581992, 1.04777", \
            "0.249203, 0.301735, 0.396971, 0.598851, 1.06464", \
            "0.291884, 0.344188, 0.439322, 0.641251, 1.10707", \
            "0.350719, 0.402836, 0.498254, 0.700559, 1.16651", \
            "0.367906, 0.420808, 0.517403, 0.721275, 1.1879");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0460138, 0.107484, 0.259777, 0.655502, 1.61442", \
            "0.0461076, 0.107552, 0.259761, 0.655492, 1.61442", \
            "0.0458864, 0.107435, 0.259748, 0.655518, 1.61441", \
            "0.0457115, 0.107226, 0.259694, 0.655494, 1.61441", \
            "0.045294, 0.107058, 0.25948, 0.655284, 1.61432");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0408897, 0.0859777, 0.183871, 0.426894, 1.02958", \
            "0.0405455, 0.0859498, 0.183845, 0.426895, 1.02959", \
            "0.0414713, 0.0860876, 0.183881, 0.426903, 1.0296", \
            "0.0430405, 0.0876439, 0.18491, 0.427394, 1.0297", \
            "0.0486329, 0.0915935, 0.188703, 0.43009, 1.0307");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.250114, 0.308548, 0.426745, 0.70599, 1.37086", \
            "0.272531, 0.330972, 0.449141, 0.728394, 1.39328", \
            "0.339644, 0.397984, 0.516054, 0.795357, 1.46031", \
            "0.500253, 0.55868, 0.676802, 0.956195, 1.6213", \
            "0.814194, 0.87345, 0.991791, 1.27137, 1.93657");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.267145, 0.321841, 0.418406, 0.620725, 1.08659", \
            "0.289988, 0.344628, 0.441204, 0.643523, 1.10938", \
            "0.353505, 0.407986, 0.504415, 0.706692, 1.17256", \
            "0.50292, 0.556421, 0.652169, 0.854252, 1.32009", \
            "0.795783, 0.847442, 0.941944, 1.14346, 1.60915");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0442833, 0.106632, 0.259592, 0.655583, 1.61442", \
            "0.0443848, 0.106602, 0.259553, 0.655591, 1.61442", \
            "0.0444824, 0.106779, 0.259613, 0.655595, 1.61442", \
            "0.0462245, 0.108607, 0.260592, 0.65583, 1.61444", \
            "0.05148, 0.113102, 0.263401, 0.656973, 1.61464");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0447023, 0.0903592, 0.18626, 0.427504, 1.02964", \
            "0.0447307, 0.0900553, 0.186229, 0.427496, 1.02965", \
            "0.0443915, 0.0900589, 0.186099, 0.427443, 1.02963", \
            "0.0443022, 0.0890338, 0.185421, 0.427197, 1.02958", \
            "0.0437664, 0.0877967, 0.184164, 0.426482, 1.02931");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0854859, 0.0854632, 0.0861405, 0.0866833, 0.0865534", \
            "0.0851088, 0.0851149, 0.0857996, 0.0863391, 0.0862141", \
            "0.0896886, 0.0896156, 0.090278, 0.0908261, 0.0907165", \
            "0.11488, 0.114608, 0.11509, 0.115629, 0.115567", \
            "0.196238, 0.195536, 0.19566, 0.196041, 0.196005");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.135383, 0.134918, 0.135446, 0.135871, 0.136084", \
            "0.135101, 0.134594, 0.135135, 0.135561, 0.13578", \
            "0.140566, 0.14, 0.140523, 0.140968, 0.141207", \
            "0.168098, 0.167305, 0.16771, 0.168191, 0.16847", \
            "0.254048, 0.252771, 0.252921, 0.253366, 0.253692");
        }
      }
    }
  }
}
