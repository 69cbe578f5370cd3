/* Written by ratehalfclock/liberty.py from build/char; do not edit. */
library (rhc__ss_100C_3v00) {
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
  nom_voltage : 3;
  nom_temperature : 100;
  operating_conditions (ss_100C_3v00) {
    process : 1;
    voltage : 3;
    temperature : 100;
  }
  default_operating_conditions : ss_100C_3v00;
  voltage_map (VPWR, 3);
  voltage_map (VGND, 0);
  voltage_map (VPB, 3);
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

  lu_table_template (delay_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
  }

  power_lut_template (power_2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
  }

  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
  }

  power_lut_template (power_3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.03, 0.1, 0.3, 1, 3");
    index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
  }

  lu_table_template (constraint_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.03, 0.3, 1");
    index_2 ("0.03, 0.3, 1");
  }

  cell (rhc_tap_1) {
    area : 3.9072;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }

  cell (rhc_fill_1) {
    area : 1.9536;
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
  }

  cell (rhc_fill_2) {
    area : 3.9072;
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
  }

  cell (rhc_tiehi_1) {
    /* build/extracted/rhc_tiehi_1.spice, 1 simulator runs */
    area : 5.8608;
    cell_leakage_power : 0.0000000156125;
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
    pin (HI) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "1";
    }
  }

  cell (rhc_tielo_1) {
    /* build/extracted/rhc_tielo_1.spice, 1 simulator runs */
    area : 5.8608;
    cell_leakage_power : 0.0000000780627;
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
    pin (LO) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "0";
    }
  }

  cell (rhc_inv_1) {
    /* build/extracted/rhc_inv_1.spice, 54 simulator runs */
    area : 5.8608;
    cell_leakage_power : 0.0793201;
    leakage_power () {
      when : "!A";
      value : 0.147386;
    }
    leakage_power () {
      when : "A";
      value : 0.0112542;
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
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00311939;
      rise_capacitance : 0.0031194;
      fall_capacitance : 0.00311938;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.063519, 0.127778, 0.28034, 0.657265, 1.56002", \
            "0.0868055, 0.149107, 0.302343, 0.680232, 1.58353", \
            "0.131027, 0.217745, 0.371187, 0.748113, 1.65153", \
            "0.232612, 0.36615, 0.598796, 1.00035, 1.89694", \
            "0.441825, 0.650077, 0.997161, 1.60894, 2.63186");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0502446, 0.0953521, 0.203276, 0.470742, 1.11174", \
            "0.0672723, 0.114703, 0.223237, 0.491198, 1.13245", \
            "0.0843727, 0.160711, 0.283487, 0.550932, 1.19211", \
            "0.0866103, 0.212935, 0.420677, 0.766563, 1.40575", \
            "0.0106233, 0.21029, 0.540947, 1.09405, 1.99684");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0530405, 0.140928, 0.360637, 0.909895, 2.22811", \
            "0.0601549, 0.140928, 0.360636, 0.909895, 2.22811", \
            "0.100465, 0.173816, 0.364425, 0.909895, 2.22811", \
            "0.185864, 0.297669, 0.500641, 0.951774, 2.22811", \
            "0.380335, 0.544904, 0.82828, 1.36217, 2.42271");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0343313, 0.0919957, 0.236202, 0.596731, 1.46201", \
            "0.045956, 0.0935855, 0.236202, 0.596731, 1.46201", \
            "0.0843155, 0.139618, 0.251867, 0.596731, 1.46201", \
            "0.182268, 0.270067, 0.417888, 0.692627, 1.46723", \
            "0.393752, 0.54617, 0.775791, 1.1635, 1.83767");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0227664, 0.0240357, 0.0246914, 0.0249683, 0.0250628", \
            "0.0223626, 0.0231237, 0.0240479, 0.0246533, 0.0249398", \
            "0.0250155, 0.0242763, 0.0241159, 0.0244552, 0.0247989", \
            "0.0387455, 0.0354449, 0.0317332, 0.0285322, 0.0266649", \
            "0.082689, 0.0760274, 0.0664405, 0.0547399, 0.0433749");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("-0.00508615, -0.00409191, -0.00363675, -0.003456, -0.00336716", \
            "-0.00579944, -0.00485245, -0.00407785, -0.00366313, -0.00347757", \
            "-0.00375839, -0.00417139, -0.00401482, -0.00371025, -0.00351549", \
            "0.00968797, 0.00609698, 0.00250572, -0.000145015, -0.00172835", \
            "0.0536538, 0.0465101, 0.0358312, 0.0235934, 0.0130938");
        }
      }
    }
  }

  cell (rhc_inv_4) {
    /* build/extracted/rhc_inv_4.spice, 54 simulator runs */
    area : 15.6288;
    cell_leakage_power : 0.315486;
    leakage_power () {
      when : "!A";
      value : 0.586194;
    }
    leakage_power () {
      when : "A";
      value : 0.0447777;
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
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0124566;
      rise_capacitance : 0.0124567;
      fall_capacitance : 0.0124566;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.4;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0572601, 0.122263, 0.275053, 0.652032, 1.5548", \
            "0.0807529, 0.143542, 0.296976, 0.674966, 1.5783", \
            "0.120633, 0.211177, 0.365805, 0.742796, 1.64627", \
            "0.216293, 0.355598, 0.59154, 0.995047, 1.89163", \
            "0.416044, 0.633739, 0.986199, 1.6012, 2.62659");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0456092, 0.091275, 0.199334, 0.466828, 1.10784", \
            "0.0611629, 0.110567, 0.219256, 0.48727, 1.12854", \
            "0.0745487, 0.154593, 0.279499, 0.546984, 1.18819", \
            "0.0703177, 0.202687, 0.413952, 0.762291, 1.40182", \
            "-0.0147995, 0.194005, 0.530182, 1.08688, 1.99211");
        }
        rise_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0446313, 0.13253, 0.352239, 0.901497, 2.21971", \
            "0.0537645, 0.13253, 0.352239, 0.901498, 2.21971", \
            "0.0908142, 0.167461, 0.356485, 0.901498, 2.21971", \
            "0.172368, 0.288081, 0.494305, 0.944283, 2.21971", \
            "0.3589, 0.531529, 0.81854, 1.35516, 2.41552");
        }
        fall_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.028817, 0.0864875, 0.230697, 0.591228, 1.45651", \
            "0.0425668, 0.0885375, 0.230697, 0.591228, 1.45651", \
            "0.0777259, 0.135309, 0.247176, 0.591228, 1.45651", \
            "0.171013, 0.263409, 0.413173, 0.688365, 1.46191", \
            "0.373975, 0.534927, 0.768856, 1.15851, 1.83369");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0831329, 0.0891741, 0.0920833, 0.0932611, 0.0936516", \
            "0.0822527, 0.0854334, 0.0893983, 0.0919531, 0.0931416", \
            "0.0937452, 0.0903605, 0.0896412, 0.091089, 0.0925417", \
            "0.149983, 0.13579, 0.120424, 0.107406, 0.0999519", \
            "0.327177, 0.299259, 0.259944, 0.212567, 0.166852");
        }
        fall_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("-0.0283914, -0.0234338, -0.0213826, -0.020612, -0.0202554", \
            "-0.0308335, -0.0266053, -0.0232139, -0.0214595, -0.0206917", \
            "-0.0215076, -0.0236417, -0.0229961, -0.0216857, -0.0208599", \
            "0.0339522, 0.0184333, 0.00339871, -0.00739995, -0.0137379", \
            "0.211304, 0.181443, 0.137623, 0.0879115, 0.0456218");
        }
      }
    }
  }

  cell (rhc_buf_1) {
    /* build/extracted/rhc_buf_1.spice, 54 simulator runs */
    area : 9.768;
    cell_leakage_power : 0.158641;
    leakage_power () {
      when : "!A";
      value : 0.158641;
    }
    leakage_power () {
      when : "A";
      value : 0.158641;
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
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00334018;
      rise_capacitance : 0.0033402;
      fall_capacitance : 0.00334017;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.149013, 0.216316, 0.370213, 0.747611, 1.6505", \
            "0.167694, 0.234432, 0.388553, 0.766315, 1.66938", \
            "0.209373, 0.276912, 0.430755, 0.809091, 1.71265", \
            "0.26061, 0.333909, 0.488497, 0.868041, 1.77165", \
            "0.265768, 0.355282, 0.523137, 0.910282, 1.81661");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.165019, 0.220467, 0.33323, 0.60179, 1.24313", \
            "0.18634, 0.24154, 0.354424, 0.623119, 1.26453", \
            "0.250127, 0.306531, 0.419978, 0.688999, 1.33062", \
            "0.387901, 0.450525, 0.569762, 0.842452, 1.4841", \
            "0.65755, 0.734786, 0.869513, 1.15103, 1.79665");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0619276, 0.145911, 0.364242, 0.913416, 2.23163", \
            "0.0620896, 0.145989, 0.364246, 0.913416, 2.23163", \
            "0.0687966, 0.149207, 0.364537, 0.913416, 2.23163", \
            "0.0877902, 0.163135, 0.370411, 0.916129, 2.23185", \
            "0.122503, 0.204808, 0.401302, 0.933738, 2.23891");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0519394, 0.106644, 0.245035, 0.602688, 1.46771", \
            "0.0520913, 0.106773, 0.245059, 0.602689, 1.46771", \
            "0.0577587, 0.110225, 0.245928, 0.602748, 1.46771", \
            "0.0751617, 0.127202, 0.257748, 0.608338, 1.4685", \
            "0.114706, 0.168802, 0.291945, 0.627132, 1.47845");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.018206, 0.0195705, 0.0204811, 0.0208486, 0.0209933", \
            "0.0171698, 0.0183423, 0.0193353, 0.0198225, 0.0200093", \
            "0.018592, 0.0191885, 0.0201018, 0.0208125, 0.0211644", \
            "0.0320743, 0.0317085, 0.0319222, 0.0325093, 0.0330174", \
            "0.0787919, 0.076972, 0.0757559, 0.0753338, 0.0754912");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0474721, 0.0486117, 0.0493279, 0.0496318, 0.0497278", \
            "0.0464623, 0.0474981, 0.0482772, 0.0486477, 0.0487918", \
            "0.0483189, 0.048926, 0.0497268, 0.0502602, 0.0505099", \
            "0.0619519, 0.0615993, 0.0619126, 0.0624319, 0.0627923", \
            "0.108405, 0.106206, 0.105141, 0.104917, 0.105084");
        }
      }
    }
  }

  cell (rhc_buf_4) {
    /* build/extracted/rhc_buf_4.spice, 54 simulator runs */
    area : 19.536;
    cell_leakage_power : 0.394805;
    leakage_power () {
      when : "!A";
      value : 0.192164;
    }
    leakage_power () {
      when : "A";
      value : 0.597447;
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
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00334031;
      rise_capacitance : 0.00334033;
      fall_capacitance : 0.0033403;
    }
    pin (X) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "A";
      max_capacitance : 0.4;
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.253154, 0.335881, 0.49795, 0.877535, 1.78136", \
            "0.272668, 0.355325, 0.517337, 0.896965, 1.80083", \
            "0.333018, 0.414821, 0.576079, 0.955694, 1.85983", \
            "0.467161, 0.555935, 0.72114, 1.0989, 2.00172", \
            "0.600362, 0.702562, 0.886843, 1.26698, 2.16617");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.309208, 0.385388, 0.521174, 0.801133, 1.44449", \
            "0.330615, 0.40669, 0.542465, 0.822449, 1.46583", \
            "0.400187, 0.475893, 0.611459, 0.891539, 1.53504", \
            "0.618825, 0.698655, 0.838562, 1.11953, 1.76214", \
            "1.00542, 1.09946, 1.25614, 1.55037, 2.1943");
        }
        rise_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0816843, 0.165697, 0.371536, 0.914086, 2.23169", \
            "0.0816856, 0.165721, 0.371549, 0.914086, 2.23169", \
            "0.0820789, 0.166363, 0.371837, 0.914107, 2.23169", \
            "0.107512, 0.191385, 0.385394, 0.916551, 2.2317", \
            "0.161297, 0.246797, 0.433622, 0.934913, 2.23657");
        }
        fall_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0869674, 0.147963, 0.281708, 0.622783, 1.47877", \
            "0.0869694, 0.147985, 0.281722, 0.622785, 1.47877", \
            "0.0870245, 0.148247, 0.281924, 0.622827, 1.47877", \
            "0.112136, 0.170029, 0.297022, 0.627585, 1.47913", \
            "0.167285, 0.227904, 0.35001, 0.660373, 1.49036");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0833042, 0.0829617, 0.0857829, 0.0883794, 0.0897794", \
            "0.0826469, 0.0822234, 0.0849759, 0.0876353, 0.0890595", \
            "0.0840646, 0.0825361, 0.0842587, 0.0869902, 0.0887896", \
            "0.106235, 0.0983661, 0.0949833, 0.0950478, 0.0964401", \
            "0.177156, 0.157311, 0.144986, 0.137559, 0.13499");
        }
        fall_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.120033, 0.114841, 0.115561, 0.116839, 0.117537", \
            "0.11918, 0.113906, 0.114614, 0.115931, 0.116666", \
            "0.119486, 0.113684, 0.114108, 0.11566, 0.11665", \
            "0.142329, 0.129835, 0.125325, 0.124816, 0.125415", \
            "0.212168, 0.188599, 0.17343, 0.166251, 0.163816");
        }
      }
    }
  }

  cell (rhc_detff_1) {
    /* build/extracted/rhc_detff_1.spice, 524 simulator runs */
    area : 46.8864;
    cell_leakage_power : 0.529357;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.496083;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.767394;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.496083;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.767388;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.470751;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.383232;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.470697;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.383232;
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
      capacitance : 0.0102955;
      rise_capacitance : 0.0115352;
      fall_capacitance : 0.00905587;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.0111239");
        }
        fall_power (scalar) {
          values ("0.0736374");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.014017");
        }
        fall_power (scalar) {
          values ("0.0750447");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.116196, -0.191501, -0.334986", \
            "0.0010984, -0.0729429, -0.214101", \
            "0.381863, 0.320768, 0.214389");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0335237, -0.0249994, -0.115723", \
            "0.1296, 0.0685734, -0.0131715", \
            "0.413643, 0.348852, 0.300255");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0954222, 0.0361381, -0.0826013", \
            "0.204694, 0.134727, 0.0150341", \
            "0.570326, 0.492369, 0.376988");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.214759, -0.309868, -0.531949", \
            "-0.124677, -0.220565, -0.439056", \
            "0.186106, 0.0946386, -0.118113");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.241965, 0.315868, 0.466008", \
            "0.142303, 0.216491, 0.360714", \
            "-0.203425, -0.146548, -0.046363");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0249569, 0.0899797, 0.174226", \
            "-0.0622912, -0.00621687, 0.0674327", \
            "-0.294031, -0.254825, -0.254631");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0135177, 0.0494039, 0.1577", \
            "-0.106893, -0.0441038, 0.0572116", \
            "-0.443294, -0.385627, -0.307655");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.352186, 0.439593, 0.658548", \
            "0.26889, 0.355965, 0.569498", \
            "0.0880616, 0.168257, 0.338679");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00273097;
      rise_capacitance : 0.00273152;
      fall_capacitance : 0.00273042;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.0983537");
        }
        fall_power (scalar) {
          values ("0.115448");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.0894872");
        }
        fall_power (scalar) {
          values ("0.122384");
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
          values ("0.828288, 0.920485, 1.09848, 1.4867, 2.3924", \
            "0.847141, 0.939332, 1.11733, 1.50555, 2.41125", \
            "0.905404, 0.997584, 1.1756, 1.56382, 2.46951", \
            "1.0834, 1.17553, 1.35364, 1.74186, 2.64746", \
            "1.33559, 1.42686, 1.60438, 1.99237, 2.89776");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.707554, 0.791864, 0.947193, 1.25393, 1.90906", \
            "0.726491, 0.81079, 0.966119, 1.27285, 1.92799", \
            "0.783921, 0.868199, 1.02349, 1.3302, 1.98534", \
            "0.961645, 1.04575, 1.20072, 1.50744, 2.16269", \
            "1.21888, 1.30463, 1.46156, 1.7715, 2.42837");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.115084, 0.206434, 0.410279, 0.935258, 2.24288", \
            "0.115057, 0.206427, 0.410287, 0.935261, 2.24288", \
            "0.115063, 0.206406, 0.410295, 0.935268, 2.24288", \
            "0.114555, 0.206141, 0.410153, 0.93525, 2.24288", \
            "0.113425, 0.204518, 0.409232, 0.935023, 2.24281");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.108585, 0.176439, 0.322517, 0.661977, 1.49479", \
            "0.108535, 0.176415, 0.322507, 0.661975, 1.4948", \
            "0.108451, 0.176409, 0.322467, 0.661961, 1.4948", \
            "0.109927, 0.177425, 0.322993, 0.662198, 1.49487", \
            "0.119946, 0.186289, 0.330884, 0.668459, 1.49738");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.737768, 0.831376, 1.01277, 1.40393, 2.30965", \
            "0.759846, 0.853441, 1.03484, 1.42599, 2.33171", \
            "0.827806, 0.921402, 1.10279, 1.49394, 2.39967", \
            "1.05866, 1.15213, 1.33333, 1.72433, 2.63019", \
            "1.49566, 1.59095, 1.77449, 2.16727, 3.07369");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.807255, 0.892561, 1.04854, 1.35488, 2.00998", \
            "0.829186, 0.914459, 1.07044, 1.37679, 2.03189", \
            "0.897665, 0.982983, 1.13897, 1.44531, 2.10041", \
            "1.12266, 1.20789, 1.36371, 1.66987, 2.32494", \
            "1.53998, 1.62376, 1.77787, 2.08255, 2.73703");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.113651, 0.206962, 0.412316, 0.937466, 2.24363", \
            "0.113747, 0.206993, 0.412281, 0.937474, 2.24363", \
            "0.113696, 0.207021, 0.412292, 0.937481, 2.24363", \
            "0.114432, 0.207582, 0.412812, 0.937635, 2.24366", \
            "0.123085, 0.216345, 0.420659, 0.942065, 2.24477");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.115219, 0.183, 0.326612, 0.662093, 1.49429", \
            "0.115257, 0.182949, 0.326654, 0.662117, 1.49429", \
            "0.115172, 0.182936, 0.326629, 0.662117, 1.49429", \
            "0.114755, 0.182521, 0.326224, 0.661908, 1.49423", \
            "0.113519, 0.180465, 0.323854, 0.660093, 1.49346");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.158158, 0.157085, 0.156778, 0.157033, 0.157237", \
            "0.157581, 0.156517, 0.156201, 0.156455, 0.15667", \
            "0.157297, 0.156231, 0.155915, 0.156169, 0.156384", \
            "0.164819, 0.163717, 0.163355, 0.163575, 0.163799", \
            "0.200735, 0.199373, 0.198753, 0.198779, 0.198958");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.231118, 0.229414, 0.228971, 0.229072, 0.229247", \
            "0.230529, 0.228841, 0.228386, 0.22849, 0.228674", \
            "0.230271, 0.228569, 0.228113, 0.228217, 0.228405", \
            "0.239204, 0.237413, 0.236893, 0.236986, 0.237198", \
            "0.278454, 0.27627, 0.275456, 0.275412, 0.275624");
        }
      }
    }
  }

  cell (rhc_dff_1) {
    /* build/extracted/rhc_dff_1.spice, 271 simulator runs */
    area : 41.0256;
    cell_leakage_power : 0.458349;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.356136;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.714144;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.355956;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.611958;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.339876;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.458559;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.346878;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.483282;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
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
      capacitance : 0.00969441;
      rise_capacitance : 0.0109681;
      fall_capacitance : 0.00842073;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.00837319");
        }
        fall_power (scalar) {
          values ("0.0715231");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.00561004");
        }
        fall_power (scalar) {
          values ("0.00562134");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.00330973, -0.0660024, -0.17507", \
            "0.11597, 0.0539678, -0.0483511", \
            "0.492113, 0.433476, 0.367135");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0522258, 0.00890155, -0.0398566", \
            "0.150322, 0.100786, 0.0595138", \
            "0.42719, 0.374686, 0.36253");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.147378, 0.219591, 0.31912", \
            "0.0405979, 0.110142, 0.204528", \
            "-0.302269, -0.258271, -0.215217");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.00669226, 0.0577226, 0.106596", \
            "-0.0810654, -0.0353813, 0.00217068", \
            "-0.28613, -0.269488, -0.310107");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00274018;
      rise_capacitance : 0.00274026;
      fall_capacitance : 0.0027401;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.0613545");
        }
        fall_power (scalar) {
          values ("0.0810543");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.0607053");
        }
        fall_power (scalar) {
          values ("0.0807287");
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
          values ("0.73989, 0.84991, 1.03908, 1.42198, 2.32414", \
            "0.75835, 0.868369, 1.05754, 1.44044, 2.3426", \
            "0.816414, 0.92645, 1.11564, 1.49854, 2.40069", \
            "0.964292, 1.07437, 1.26362, 1.64644, 2.54855", \
            "1.15711, 1.26702, 1.45619, 1.83887, 2.74091");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("1.24849, 1.38459, 1.57196, 1.87152, 2.50636", \
            "1.26706, 1.40315, 1.59053, 1.89008, 2.52493", \
            "1.3252, 1.46128, 1.64865, 1.94821, 2.58306", \
            "1.48895, 1.62504, 1.81243, 2.11203, 2.74689", \
            "1.74313, 1.87921, 2.06655, 2.36598, 3.00062");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.146369, 0.241754, 0.423877, 0.927361, 2.23495", \
            "0.146369, 0.241755, 0.423874, 0.927361, 2.23495", \
            "0.146347, 0.241758, 0.423882, 0.927367, 2.23495", \
            "0.1465, 0.241777, 0.423986, 0.927384, 2.23494", \
            "0.146147, 0.241883, 0.424168, 0.927537, 2.235");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.321789, 0.374092, 0.441686, 0.686354, 1.48566", \
            "0.321789, 0.374094, 0.441681, 0.686354, 1.48566", \
            "0.321774, 0.374093, 0.441645, 0.686347, 1.48566", \
            "0.32169, 0.374043, 0.441729, 0.686413, 1.48567", \
            "0.322053, 0.374712, 0.442923, 0.68705, 1.4858");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.174411, 0.171327, 0.169703, 0.168672, 0.168296", \
            "0.173629, 0.17067, 0.168918, 0.168017, 0.16764", \
            "0.173563, 0.170632, 0.168847, 0.167983, 0.167603", \
            "0.182704, 0.179748, 0.177944, 0.177065, 0.176673", \
            "0.219795, 0.216733, 0.214894, 0.21395, 0.213526");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.298599, 0.288705, 0.279187, 0.270789, 0.265525", \
            "0.297859, 0.288095, 0.278447, 0.270179, 0.264915", \
            "0.297771, 0.288053, 0.278373, 0.270143, 0.26488", \
            "0.309144, 0.299486, 0.289801, 0.281573, 0.276314", \
            "0.355775, 0.34626, 0.336525, 0.328139, 0.322759");
        }
      }
    }
  }

  cell (rhc_detcg_1) {
    /* build/extracted/rhc_detcg_1.spice, 1113 simulator runs */
    area : 72.2832;
    cell_leakage_power : 1.02372;
    leakage_power () {
      when : "!EN & !CLK & !GCLK";
      value : 0.926304;
    }
    leakage_power () {
      when : "!EN & !CLK & GCLK";
      value : 0.997227;
    }
    leakage_power () {
      when : "!EN & CLK & !GCLK";
      value : 0.926304;
    }
    leakage_power () {
      when : "!EN & CLK & GCLK";
      value : 0.997227;
    }
    leakage_power () {
      when : "EN & !CLK & !GCLK";
      value : 0.940962;
    }
    leakage_power () {
      when : "EN & !CLK & GCLK";
      value : 1.23038;
    }
    leakage_power () {
      when : "EN & CLK & !GCLK";
      value : 0.940965;
    }
    leakage_power () {
      when : "EN & CLK & GCLK";
      value : 1.23038;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      clocked_on_also : "!CLK";
      next_state : "(EN ^ IQ)";
    }
    /* no reset, power-up level not defined: simulation starts store_hi at 0, so IQ at 0 */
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
    pin (EN) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.00917434;
      rise_capacitance : 0.00917327;
      fall_capacitance : 0.0091754;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.142566");
        }
        fall_power (scalar) {
          values ("0.207959");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.146902");
        }
        fall_power (scalar) {
          values ("0.204355");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("1.23432, 1.15836, 1.05371", \
            "1.31203, 1.23618, 1.1319", \
            "1.51042, 1.43422, 1.32822");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.394777, 0.332663, 0.265661", \
            "0.485474, 0.422536, 0.347741", \
            "0.766714, 0.69639, 0.572764");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("1.34351, 1.24939, 1.0761", \
            "1.42191, 1.32751, 1.15461", \
            "1.62677, 1.53257, 1.35995");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.506984, 0.439596, 0.35035", \
            "0.602748, 0.534773, 0.446001", \
            "0.893529, 0.820406, 0.716686");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.483818, -0.425641, -0.366302", \
            "-0.552906, -0.49462, -0.436259", \
            "-0.756346, -0.69224, -0.624321");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0774413, -0.0446932, 0.0812825", \
            "-0.163111, -0.115165, 0.0109362", \
            "-0.48966, -0.417027, -0.244919");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.305705, -0.2011, 0.0258746", \
            "-0.376098, -0.272678, -0.0331118", \
            "-0.604426, -0.507918, -0.259319");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0961688, 0.172617, 0.392306", \
            "-0.0472261, 0.0551669, 0.298568", \
            "-0.278158, -0.191987, 0.0384106");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00262339;
      rise_capacitance : 0.00262939;
      fall_capacitance : 0.00261739;
      internal_power () {
        when : "!EN";
        rise_power (scalar) {
          values ("0.0942395");
        }
        fall_power (scalar) {
          values ("0.124491");
        }
      }
    }
    pin (GCLK) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("1.04085, 1.13477, 1.32663, 1.73107, 2.64284", \
            "1.06, 1.15392, 1.34578, 1.75021, 2.66199", \
            "1.11854, 1.21247, 1.40431, 1.8087, 2.72044", \
            "1.30294, 1.39683, 1.58863, 1.9927, 2.90409", \
            "1.56481, 1.65862, 1.85034, 2.25371, 3.16429");
        }
        cell_fall (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.920074, 1.00826, 1.17913, 1.51133, 2.18746", \
            "0.939281, 1.02746, 1.19833, 1.53052, 2.20665", \
            "0.997518, 1.08568, 1.25649, 1.58867, 2.26478", \
            "1.18414, 1.27197, 1.4424, 1.77451, 2.4506", \
            "1.45578, 1.54336, 1.71352, 2.04596, 2.72233");
        }
        rise_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.20174, 0.295547, 0.505445, 1.02086, 2.31175", \
            "0.201719, 0.295538, 0.505444, 1.02086, 2.31175", \
            "0.201743, 0.295461, 0.505477, 1.02084, 2.31175", \
            "0.201568, 0.295344, 0.505113, 1.02057, 2.31167", \
            "0.200781, 0.294776, 0.504183, 1.01978, 2.31143");
        }
        fall_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.203222, 0.269868, 0.418964, 0.759332, 1.57679", \
            "0.203207, 0.269865, 0.41896, 0.75933, 1.5768", \
            "0.203227, 0.269805, 0.418916, 0.759317, 1.57679", \
            "0.203399, 0.270081, 0.419106, 0.759297, 1.57676", \
            "0.207447, 0.273652, 0.421774, 0.760752, 1.57729");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.931055, 1.02569, 1.2195, 1.6255, 2.53496", \
            "0.953423, 1.04805, 1.24186, 1.64786, 2.55733", \
            "1.02174, 1.11638, 1.31018, 1.7162, 2.6257", \
            "1.25831, 1.35294, 1.54672, 1.95286, 2.86263", \
            "1.71008, 1.80472, 1.99878, 2.40529, 3.3154");
        }
        cell_fall (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("1.02831, 1.11794, 1.29016, 1.62526, 2.3037", \
            "1.05056, 1.14018, 1.3124, 1.64751, 2.32595", \
            "1.11902, 1.20862, 1.38082, 1.71588, 2.39432", \
            "1.34903, 1.43847, 1.61036, 1.94506, 2.62339", \
            "1.77673, 1.86518, 2.03573, 2.36896, 3.04657");
        }
        rise_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.195941, 0.290115, 0.499867, 1.01605, 2.30945", \
            "0.195975, 0.290092, 0.499886, 1.01605, 2.30945", \
            "0.196067, 0.290108, 0.499924, 1.01608, 2.30946", \
            "0.196633, 0.290776, 0.500668, 1.01654, 2.30959", \
            "0.202389, 0.296107, 0.505349, 1.01913, 2.31012");
        }
        fall_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.212773, 0.280495, 0.428969, 0.765558, 1.57871", \
            "0.212752, 0.280513, 0.428991, 0.765558, 1.57872", \
            "0.21275, 0.280529, 0.428972, 0.765549, 1.57872", \
            "0.212138, 0.279882, 0.42841, 0.76524, 1.57861", \
            "0.210772, 0.277858, 0.426354, 0.763882, 1.57804");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.372839, 0.380092, 0.399362, 0.452789, 0.514001", \
            "0.372375, 0.379629, 0.398891, 0.452329, 0.513531", \
            "0.372274, 0.379461, 0.398717, 0.452091, 0.513344", \
            "0.37941, 0.387297, 0.406785, 0.460577, 0.522064", \
            "0.40956, 0.421893, 0.443079, 0.496462, 0.562487");
        }
        fall_power (power_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.454809, 0.492426, 0.514719, 0.530358, 0.557208", \
            "0.455751, 0.492291, 0.514241, 0.529886, 0.556717", \
            "0.45869, 0.492811, 0.514083, 0.52976, 0.556661", \
            "0.472502, 0.501426, 0.521564, 0.537283, 0.564214", \
            "0.513444, 0.538835, 0.556688, 0.571849, 0.598772");
        }
      }
    }
  }
}
