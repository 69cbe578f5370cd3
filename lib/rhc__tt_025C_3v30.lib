/* Written by ratehalfclock/liberty.py from build/char; do not edit. */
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
    cell_leakage_power : 0.000000263331;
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
    cell_leakage_power : 0.00000021181;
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
    cell_leakage_power : 0.0165836;
    leakage_power () {
      when : "!A";
      value : 0.0222507;
    }
    leakage_power () {
      when : "A";
      value : 0.0109164;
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
      capacitance : 0.00318209;
      rise_capacitance : 0.00318209;
      fall_capacitance : 0.00318209;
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
          values ("0.0478155, 0.0952095, 0.207995, 0.485689, 1.15012", \
            "0.0702146, 0.117215, 0.229509, 0.507782, 1.1727", \
            "0.111523, 0.180341, 0.299371, 0.574767, 1.23876", \
            "0.219649, 0.325031, 0.505807, 0.82947, 1.48235", \
            "0.461416, 0.628137, 0.902566, 1.37584, 2.20815");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0374095, 0.0702403, 0.148644, 0.34258, 0.807159", \
            "0.0483922, 0.0880891, 0.166541, 0.360751, 0.8255", \
            "0.0527536, 0.115661, 0.219982, 0.414685, 0.878774", \
            "0.0237224, 0.126689, 0.297015, 0.586483, 1.07272", \
            "-0.122294, 0.0382656, 0.306148, 0.758879, 1.50609");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.037719, 0.10169, 0.261599, 0.661358, 1.62077", \
            "0.0500444, 0.103319, 0.261599, 0.661357, 1.62077", \
            "0.0805575, 0.14349, 0.274234, 0.661358, 1.62077", \
            "0.160258, 0.245278, 0.408412, 0.73476, 1.62227", \
            "0.340258, 0.473276, 0.691478, 1.11039, 1.90353");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0236459, 0.0642362, 0.165741, 0.419516, 1.02858", \
            "0.0391564, 0.07065, 0.16574, 0.419516, 1.02858", \
            "0.0732908, 0.117703, 0.196967, 0.421696, 1.02858", \
            "0.163698, 0.237586, 0.354854, 0.566654, 1.06472", \
            "0.362534, 0.49217, 0.68569, 0.99451, 1.53605");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0270134, 0.0286278, 0.0297059, 0.0302212, 0.0304158", \
            "0.0276949, 0.0279674, 0.0288726, 0.0297262, 0.0302013", \
            "0.034349, 0.0324033, 0.0308529, 0.0302839, 0.0303201", \
            "0.063216, 0.0576437, 0.050579, 0.0429955, 0.0371181", \
            "0.1512, 0.141521, 0.126077, 0.105266, 0.0817868");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("-0.00705427, -0.00574467, -0.00505209, -0.00475667, -0.00461578", \
            "-0.00706872, -0.00636715, -0.00553492, -0.00500761, -0.00475356", \
            "-0.00123, -0.00303832, -0.0040094, -0.00435804, -0.00447745", \
            "0.0272537, 0.0208528, 0.0130909, 0.00622293, 0.00136523", \
            "0.115079, 0.104216, 0.0863655, 0.0625318, 0.0395148");
        }
      }
    }
  }

  cell (rhc_inv_4) {
    /* build/extracted/rhc_inv_4.spice, 54 simulator runs */
    area : 15.6288;
    cell_leakage_power : 0.0663336;
    leakage_power () {
      when : "!A";
      value : 0.089002;
    }
    leakage_power () {
      when : "A";
      value : 0.0436653;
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
      capacitance : 0.0127075;
      rise_capacitance : 0.0127075;
      fall_capacitance : 0.0127074;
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
          values ("0.0437405, 0.0915028, 0.204471, 0.482218, 1.14666", \
            "0.0651983, 0.113559, 0.225927, 0.504277, 1.16923", \
            "0.104268, 0.175425, 0.295833, 0.571227, 1.23526", \
            "0.207796, 0.317583, 0.500542, 0.825923, 1.47882", \
            "0.442691, 0.616304, 0.894774, 1.37033, 2.20426");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0343898, 0.0675507, 0.146058, 0.340018, 0.804603", \
            "0.0436759, 0.0854038, 0.163929, 0.358177, 0.822939", \
            "0.0454093, 0.111042, 0.21703, 0.412102, 0.876205", \
            "0.0117555, 0.119086, 0.291996, 0.583127, 1.07016", \
            "-0.140712, 0.0263667, 0.29819, 0.753528, 1.50242");
        }
        rise_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0321684, 0.0961455, 0.256054, 0.655814, 1.61523", \
            "0.0463438, 0.098193, 0.256054, 0.655814, 1.61523", \
            "0.0737656, 0.138907, 0.269304, 0.655814, 1.61523", \
            "0.150432, 0.238731, 0.4034, 0.730075, 1.6168", \
            "0.324608, 0.46349, 0.684838, 1.10512, 1.89899");
        }
        fall_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0201162, 0.0607088, 0.162217, 0.415995, 1.02506", \
            "0.0358983, 0.0677922, 0.162218, 0.415994, 1.02506", \
            "0.0684328, 0.114485, 0.194312, 0.418318, 1.02506", \
            "0.154946, 0.232609, 0.351439, 0.564244, 1.06157", \
            "0.347443, 0.483457, 0.680459, 0.99096, 1.53341");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0996294, 0.106894, 0.111589, 0.113764, 0.114575", \
            "0.103387, 0.10432, 0.108124, 0.111704, 0.113684", \
            "0.131057, 0.122598, 0.116123, 0.113856, 0.114113", \
            "0.248097, 0.224561, 0.195554, 0.164844, 0.141239", \
            "0.601487, 0.561432, 0.498491, 0.414449, 0.320098");
        }
        fall_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("-0.0371427, -0.0309182, -0.0278457, -0.0265927, -0.0260239", \
            "-0.0363537, -0.0334431, -0.0298527, -0.0276256, -0.0265718", \
            "-0.0114066, -0.0195891, -0.0237011, -0.0250618, -0.0254901", \
            "0.104457, 0.0774332, 0.045325, 0.0173976, -0.00212744", \
            "0.457399, 0.412463, 0.339748, 0.243306, 0.150671");
        }
      }
    }
  }

  cell (rhc_buf_1) {
    /* build/extracted/rhc_buf_1.spice, 54 simulator runs */
    area : 9.768;
    cell_leakage_power : 0.0331671;
    leakage_power () {
      when : "!A";
      value : 0.0331673;
    }
    leakage_power () {
      when : "A";
      value : 0.033167;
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
      capacitance : 0.00340288;
      rise_capacitance : 0.00340288;
      fall_capacitance : 0.00340288;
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
          values ("0.10753, 0.156683, 0.270164, 0.548083, 1.21255", \
            "0.124402, 0.172702, 0.286221, 0.564573, 1.22931", \
            "0.149856, 0.198835, 0.312293, 0.590737, 1.25582", \
            "0.164123, 0.218933, 0.332905, 0.611348, 1.27685", \
            "0.0911575, 0.156991, 0.282853, 0.572464, 1.24532");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.118966, 0.159052, 0.240708, 0.435334, 0.900126", \
            "0.141492, 0.181289, 0.263067, 0.457855, 0.922739", \
            "0.198772, 0.240626, 0.323762, 0.518631, 0.983592", \
            "0.335307, 0.382276, 0.469428, 0.66622, 1.13224", \
            "0.62206, 0.682173, 0.785559, 0.996481, 1.46865");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0434954, 0.10481, 0.263963, 0.663694, 1.62311", \
            "0.0439444, 0.104953, 0.263969, 0.663694, 1.62311", \
            "0.0506681, 0.108634, 0.265101, 0.6637, 1.62311", \
            "0.0666992, 0.122429, 0.271203, 0.666761, 1.62417", \
            "0.0962973, 0.157422, 0.302226, 0.69262, 1.63744");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0360679, 0.0744562, 0.171771, 0.423572, 1.03249", \
            "0.0363254, 0.0746577, 0.171813, 0.423574, 1.03249", \
            "0.0427859, 0.0802648, 0.174036, 0.423719, 1.03249", \
            "0.0593299, 0.0950242, 0.183727, 0.428984, 1.03438", \
            "0.0958371, 0.135955, 0.222043, 0.456122, 1.04651");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0209593, 0.0225989, 0.0238578, 0.0244164, 0.0246471", \
            "0.0203427, 0.0215142, 0.022822, 0.0236178, 0.023964", \
            "0.0256336, 0.0259085, 0.026811, 0.0277626, 0.0283299", \
            "0.0553171, 0.0541591, 0.0537195, 0.0540437, 0.0546242", \
            "0.149678, 0.14612, 0.143325, 0.141546, 0.140992");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.057078, 0.0583475, 0.0592124, 0.0595947, 0.0597179", \
            "0.05662, 0.0576878, 0.058653, 0.0591684, 0.0593806", \
            "0.0627596, 0.0630332, 0.0638033, 0.0644381, 0.0647668", \
            "0.0925483, 0.0912023, 0.0909471, 0.0912697, 0.0916337", \
            "0.187146, 0.182598, 0.179754, 0.17837, 0.177988");
        }
      }
    }
  }

  cell (rhc_buf_4) {
    /* build/extracted/rhc_buf_4.spice, 54 simulator runs */
    area : 19.536;
    cell_leakage_power : 0.0829163;
    leakage_power () {
      when : "!A";
      value : 0.0659149;
    }
    leakage_power () {
      when : "A";
      value : 0.0999177;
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
      capacitance : 0.00340304;
      rise_capacitance : 0.00340306;
      fall_capacitance : 0.00340303;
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
          values ("0.185592, 0.243834, 0.361343, 0.640352, 1.30546", \
            "0.203292, 0.26146, 0.378842, 0.65788, 1.32306", \
            "0.256566, 0.313994, 0.430116, 0.708526, 1.37376", \
            "0.339234, 0.40241, 0.522324, 0.798264, 1.46144", \
            "0.373547, 0.447103, 0.582885, 0.863504, 1.52371");
        }
        cell_fall (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.224287, 0.278712, 0.376519, 0.578924, 1.04491", \
            "0.245632, 0.299909, 0.397656, 0.600077, 1.06609", \
            "0.316633, 0.370334, 0.467706, 0.670111, 1.13619", \
            "0.51403, 0.573351, 0.676205, 0.881222, 1.34593", \
            "0.899312, 0.970114, 1.08808, 1.3049, 1.7702");
        }
        rise_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0570254, 0.117894, 0.268153, 0.663911, 1.62305", \
            "0.0570318, 0.117921, 0.268173, 0.663912, 1.62305", \
            "0.0603067, 0.120096, 0.268867, 0.663955, 1.62305", \
            "0.0834712, 0.143062, 0.282577, 0.667168, 1.62349", \
            "0.132773, 0.190686, 0.328708, 0.690119, 1.63097");
        }
        fall_transition (delay_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.0627948, 0.105103, 0.198522, 0.437878, 1.04027", \
            "0.0627962, 0.105138, 0.198549, 0.437883, 1.04027", \
            "0.0632387, 0.105835, 0.199044, 0.438013, 1.04028", \
            "0.0900779, 0.130669, 0.218126, 0.446129, 1.04121", \
            "0.139385, 0.184334, 0.268416, 0.477738, 1.05233");
        }
      }
      internal_power () {
        related_pin : A;
        rise_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.103069, 0.101221, 0.103966, 0.107256, 0.109162", \
            "0.102402, 0.100397, 0.102887, 0.106269, 0.108304", \
            "0.110408, 0.105467, 0.104986, 0.107421, 0.109756", \
            "0.157538, 0.142312, 0.133531, 0.129904, 0.130084", \
            "0.299735, 0.26494, 0.241589, 0.224277, 0.21496");
        }
        fall_power (power_2) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.004, 0.02, 0.06, 0.16, 0.4");
          values ("0.152582, 0.142842, 0.142114, 0.142931, 0.143463", \
            "0.151628, 0.141682, 0.140878, 0.141774, 0.142396", \
            "0.155893, 0.144635, 0.142759, 0.143692, 0.144634", \
            "0.205946, 0.183192, 0.171925, 0.167907, 0.167093", \
            "0.343216, 0.306573, 0.275879, 0.258884, 0.250795");
        }
      }
    }
  }

  cell (rhc_detff_1) {
    /* build/extracted/rhc_detff_1.spice, 566 simulator runs */
    area : 46.8864;
    cell_leakage_power : 0.182514;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.198818;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.222651;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.198818;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.222644;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.16015;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.148453;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.160123;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.148453;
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
      capacitance : 0.0105235;
      rise_capacitance : 0.0119896;
      fall_capacitance : 0.00905742;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.0128952");
        }
        fall_power (scalar) {
          values ("0.0888915");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.0159949");
        }
        fall_power (scalar) {
          values ("0.0908369");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0693904, -0.131752, -0.218821", \
            "0.0606369, 0.00475175, -0.0773466", \
            "0.410163, 0.377752, 0.359518");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0131715, -0.0340492, -0.0837677", \
            "0.111659, 0.0666549, 0.0319237", \
            "0.35404, 0.309036, 0.323007");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0548386, -0.00535597, -0.128193", \
            "0.169842, 0.100897, -0.0201399", \
            "0.494183, 0.422494, 0.325259");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.15296, -0.249365, -0.452163", \
            "-0.0600813, -0.155164, -0.356965", \
            "0.228065, 0.136646, -0.056088");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.16041, 0.225904, 0.32273", \
            "0.0383497, 0.102946, 0.19597", \
            "-0.297174, -0.272437, -0.245014");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0215602, 0.0730414, 0.118681", \
            "-0.0712759, -0.0315073, -0.00151461", \
            "-0.267984, -0.254211, -0.303039");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0114914, 0.0786118, 0.19603", \
            "-0.0869416, -0.0258208, 0.0820352", \
            "-0.370374, -0.331881, -0.274668");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.247874, 0.335864, 0.538864", \
            "0.168231, 0.257188, 0.449441", \
            "0.0362345, 0.108419, 0.24694");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00278078;
      rise_capacitance : 0.00278542;
      fall_capacitance : 0.00277613;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.118016");
        }
        fall_power (scalar) {
          values ("0.140721");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.107593");
        }
        fall_power (scalar) {
          values ("0.149228");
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
          values ("0.571607, 0.634992, 0.761363, 1.04418, 1.71012", \
            "0.588521, 0.651893, 0.778258, 1.06108, 1.72702", \
            "0.641312, 0.704709, 0.831096, 1.11391, 1.77984", \
            "0.764219, 0.82737, 0.953655, 1.23643, 1.90227", \
            "0.894267, 0.957091, 1.08243, 1.36481, 2.03045");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.485263, 0.544191, 0.653734, 0.873076, 1.34624", \
            "0.502139, 0.561063, 0.670596, 0.889932, 1.3631", \
            "0.553994, 0.612858, 0.722311, 0.941618, 1.41479", \
            "0.679031, 0.738, 0.847523, 1.0673, 1.54067", \
            "0.816784, 0.877525, 0.988754, 1.21148, 1.68642");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0767224, 0.142369, 0.291282, 0.676219, 1.6302", \
            "0.076757, 0.142413, 0.291297, 0.676227, 1.6302", \
            "0.0768989, 0.14231, 0.291337, 0.676233, 1.63019", \
            "0.0763203, 0.141828, 0.29101, 0.67617, 1.63019", \
            "0.0759577, 0.140923, 0.289845, 0.675788, 1.63011");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0743328, 0.120825, 0.222881, 0.461986, 1.04961", \
            "0.0743789, 0.120876, 0.222866, 0.461997, 1.04961", \
            "0.0743391, 0.121023, 0.222883, 0.46199, 1.04959", \
            "0.0768678, 0.123053, 0.224424, 0.462999, 1.04988", \
            "0.0866376, 0.131788, 0.231988, 0.469202, 1.05237");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.509619, 0.573911, 0.702757, 0.987793, 1.65376", \
            "0.531222, 0.595524, 0.72437, 1.0094, 1.67537", \
            "0.599735, 0.664037, 0.792859, 1.07788, 1.74387", \
            "0.816543, 0.880974, 1.00994, 1.29486, 1.96088", \
            "1.24033, 1.30595, 1.43614, 1.72223, 2.38838");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.549924, 0.610084, 0.720576, 0.940011, 1.41326", \
            "0.571461, 0.631653, 0.742169, 0.961611, 1.43486", \
            "0.640667, 0.700883, 0.811416, 1.03085, 1.50409", \
            "0.849926, 0.909634, 1.01957, 1.23856, 1.7117", \
            "1.25651, 1.31485, 1.42305, 1.64042, 2.11291");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.075909, 0.142648, 0.292764, 0.677712, 1.63062", \
            "0.0758073, 0.142574, 0.292803, 0.67771, 1.63062", \
            "0.0759875, 0.142613, 0.292801, 0.677705, 1.63062", \
            "0.0779781, 0.144484, 0.294362, 0.678273, 1.63069", \
            "0.0857984, 0.151622, 0.300698, 0.682285, 1.63171");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0799989, 0.126732, 0.226798, 0.462748, 1.04947", \
            "0.0797481, 0.126787, 0.226855, 0.462716, 1.04948", \
            "0.079586, 0.126749, 0.22677, 0.462718, 1.04947", \
            "0.0793688, 0.125675, 0.225869, 0.462198, 1.04932", \
            "0.0790921, 0.12441, 0.223841, 0.460305, 1.04858");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.194093, 0.192671, 0.19217, 0.192493, 0.192995", \
            "0.193422, 0.192007, 0.191504, 0.191837, 0.192335", \
            "0.194818, 0.193394, 0.192891, 0.193222, 0.193723", \
            "0.216232, 0.214657, 0.214001, 0.214217, 0.214703", \
            "0.296117, 0.294101, 0.29298, 0.292799, 0.293131");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.28189, 0.279524, 0.278668, 0.278562, 0.278615", \
            "0.281224, 0.278855, 0.277999, 0.277903, 0.277952", \
            "0.282817, 0.280458, 0.279598, 0.279508, 0.279566", \
            "0.306476, 0.303961, 0.302945, 0.30281, 0.302891", \
            "0.391544, 0.388534, 0.386995, 0.386562, 0.386582");
        }
      }
    }
  }

  cell (rhc_dff_1) {
    /* build/extracted/rhc_dff_1.spice, 295 simulator runs */
    area : 41.0256;
    cell_leakage_power : 0.144349;
    leakage_power () {
      when : "!D & !CLK & !Q";
      value : 0.144075;
    }
    leakage_power () {
      when : "!D & !CLK & Q";
      value : 0.178438;
    }
    leakage_power () {
      when : "!D & CLK & !Q";
      value : 0.144075;
    }
    leakage_power () {
      when : "!D & CLK & Q";
      value : 0.167244;
    }
    leakage_power () {
      when : "D & !CLK & !Q";
      value : 0.116285;
    }
    leakage_power () {
      when : "D & !CLK & Q";
      value : 0.126967;
    }
    leakage_power () {
      when : "D & CLK & !Q";
      value : 0.133187;
    }
    leakage_power () {
      when : "D & CLK & Q";
      value : 0.144521;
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
      capacitance : 0.00992101;
      rise_capacitance : 0.0114292;
      fall_capacitance : 0.00841282;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("-0.0093068");
        }
        fall_power (scalar) {
          values ("0.0857735");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("-0.00652638");
        }
        fall_power (scalar) {
          values ("0.00657037");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.00472447, -0.0429752, -0.0987543", \
            "0.131099, 0.0899331, 0.0466784", \
            "0.469381, 0.438172, 0.457057");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.030919, 0.000388183, -0.0155958", \
            "0.131474, 0.0980861, 0.0955667", \
            "0.365812, 0.334422, 0.373733");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0970712, 0.155217, 0.204339", \
            "-0.0290913, 0.0211715, 0.0642439", \
            "-0.353715, -0.34896, -0.375501");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.00634549, 0.0416523, 0.0608371", \
            "-0.0853786, -0.0602438, -0.0565269", \
            "-0.261421, -0.271606, -0.347301");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00279017;
      rise_capacitance : 0.00279464;
      fall_capacitance : 0.0027857;
      internal_power () {
        when : "!D";
        rise_power (scalar) {
          values ("0.0734216");
        }
        fall_power (scalar) {
          values ("0.0985723");
        }
      }
      internal_power () {
        when : "D";
        rise_power (scalar) {
          values ("0.0720246");
        }
        fall_power (scalar) {
          values ("0.098042");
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
          values ("0.508037, 0.582302, 0.714738, 0.993693, 1.65727", \
            "0.524814, 0.599103, 0.73153, 1.01048, 1.67407", \
            "0.575131, 0.649372, 0.781833, 1.06078, 1.72435", \
            "0.667474, 0.741807, 0.87427, 1.15313, 1.81665", \
            "0.748243, 0.822303, 0.954619, 1.23327, 1.8967");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.906352, 1.00083, 1.13127, 1.34155, 1.7974", \
            "0.923165, 1.01765, 1.1481, 1.35837, 1.81422", \
            "0.974577, 1.06895, 1.19943, 1.40974, 1.86559", \
            "1.08725, 1.1816, 1.31208, 1.52237, 1.97815", \
            "1.2385, 1.33283, 1.46316, 1.6731, 2.12829");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.0970903, 0.164209, 0.299025, 0.670975, 1.62506", \
            "0.0970164, 0.16416, 0.298974, 0.670975, 1.62507", \
            "0.097061, 0.164217, 0.299059, 0.670964, 1.62507", \
            "0.0970193, 0.164293, 0.299083, 0.670983, 1.62507", \
            "0.0964047, 0.164137, 0.299135, 0.670988, 1.62512");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.235368, 0.27141, 0.314604, 0.481202, 1.04385", \
            "0.235366, 0.271368, 0.314573, 0.481198, 1.04385", \
            "0.235389, 0.271465, 0.314588, 0.481156, 1.04386", \
            "0.235167, 0.271466, 0.314871, 0.481345, 1.04388", \
            "0.236217, 0.272633, 0.316529, 0.482273, 1.044");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.211796, 0.208234, 0.205779, 0.204277, 0.20379", \
            "0.211142, 0.20742, 0.204969, 0.203626, 0.202983", \
            "0.213638, 0.209839, 0.207406, 0.206104, 0.205408", \
            "0.23612, 0.232245, 0.2298, 0.228465, 0.227729", \
            "0.315347, 0.311283, 0.308789, 0.307362, 0.30656");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.001, 0.005, 0.015, 0.04, 0.1");
          values ("0.400404, 0.387124, 0.373084, 0.360231, 0.35172", \
            "0.399784, 0.386336, 0.372303, 0.359607, 0.35094", \
            "0.402563, 0.389054, 0.375031, 0.362385, 0.353678", \
            "0.430875, 0.417307, 0.403272, 0.390583, 0.381804", \
            "0.531965, 0.518246, 0.50405, 0.490945, 0.481732");
        }
      }
    }
  }

  cell (rhc_detcg_1) {
    /* build/extracted/rhc_detcg_1.spice, 1203 simulator runs */
    area : 72.2832;
    cell_leakage_power : 0.32682;
    leakage_power () {
      when : "!EN & !CLK & !GCLK";
      value : 0.321421;
    }
    leakage_power () {
      when : "!EN & !CLK & GCLK";
      value : 0.320328;
    }
    leakage_power () {
      when : "!EN & CLK & !GCLK";
      value : 0.321423;
    }
    leakage_power () {
      when : "!EN & CLK & GCLK";
      value : 0.32033;
    }
    leakage_power () {
      when : "EN & !CLK & !GCLK";
      value : 0.321649;
    }
    leakage_power () {
      when : "EN & !CLK & GCLK";
      value : 0.34388;
    }
    leakage_power () {
      when : "EN & CLK & !GCLK";
      value : 0.321651;
    }
    leakage_power () {
      when : "EN & CLK & GCLK";
      value : 0.34388;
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
      capacitance : 0.00927265;
      rise_capacitance : 0.00927524;
      fall_capacitance : 0.00927006;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.179853");
        }
        fall_power (scalar) {
          values ("0.258908");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.184997");
        }
        fall_power (scalar) {
          values ("0.254366");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.84136, 0.786634, 0.774109", \
            "0.911203, 0.856735, 0.843555", \
            "1.09559, 1.04052, 1.02378");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.29187, 0.236929, 0.186423", \
            "0.396107, 0.341072, 0.269492", \
            "0.697141, 0.646818, 0.574582");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.89581, 0.804905, 0.659046", \
            "0.966896, 0.875758, 0.729928", \
            "1.15974, 1.06884, 0.925056");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.321899, 0.261654, 0.165893", \
            "0.424817, 0.362572, 0.265996", \
            "0.705532, 0.636436, 0.530947");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.298828, -0.256844, -0.237523", \
            "-0.36671, -0.323105, -0.303755", \
            "-0.534759, -0.483183, -0.458355");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.0958712, -0.0639322, 0.0206977", \
            "-0.209109, -0.153575, -0.0520208", \
            "-0.513017, -0.465862, -0.346174");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.169922, -0.071691, 0.136169", \
            "-0.245342, -0.14683, 0.0770511", \
            "-0.443304, -0.347646, -0.113699");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.0838533, 0.16004, 0.369992", \
            "-0.0528891, 0.0422009, 0.268223", \
            "-0.25167, -0.165351, 0.0430281");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00267483;
      rise_capacitance : 0.00268477;
      fall_capacitance : 0.0026649;
      internal_power () {
        when : "!EN";
        rise_power (scalar) {
          values ("0.11401");
        }
        fall_power (scalar) {
          values ("0.151777");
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
          values ("0.720281, 0.784408, 0.919155, 1.21044, 1.87896", \
            "0.737356, 0.801483, 0.936225, 1.2275, 1.89601", \
            "0.790585, 0.854705, 0.98944, 1.28066, 1.9491", \
            "0.919896, 0.983986, 1.11874, 1.40967, 2.07774", \
            "1.05585, 1.11992, 1.25462, 1.54515, 2.21251");
        }
        cell_fall (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.632739, 0.69489, 0.815773, 1.05322, 1.54054", \
            "0.649807, 0.711971, 0.832836, 1.07028, 1.5576", \
            "0.702688, 0.7648, 0.885609, 1.12302, 1.61031", \
            "0.836302, 0.898091, 1.01856, 1.25593, 1.74321", \
            "0.981723, 1.04344, 1.16383, 1.40161, 1.88917");
        }
        rise_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.136867, 0.203671, 0.355837, 0.73346, 1.67794", \
            "0.136837, 0.20368, 0.355877, 0.73347, 1.67794", \
            "0.136655, 0.203681, 0.355885, 0.733462, 1.67793", \
            "0.136434, 0.203468, 0.355567, 0.733178, 1.67786", \
            "0.136156, 0.203117, 0.355132, 0.732669, 1.67765");
        }
        fall_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.140799, 0.187368, 0.291261, 0.530186, 1.10588", \
            "0.140726, 0.187436, 0.291253, 0.530169, 1.10588", \
            "0.140673, 0.187498, 0.29121, 0.530147, 1.10587", \
            "0.141535, 0.188096, 0.29171, 0.530288, 1.10591", \
            "0.145883, 0.192103, 0.294687, 0.532113, 1.10655");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.64837, 0.713139, 0.849553, 1.14281, 1.81", \
            "0.670167, 0.734926, 0.871334, 1.16459, 1.83178", \
            "0.738873, 0.803631, 0.940047, 1.23331, 1.90054", \
            "0.961045, 1.02568, 1.16193, 1.45512, 2.12251", \
            "1.39087, 1.45536, 1.59159, 1.88469, 2.55196");
        }
        cell_fall (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.70097, 0.764257, 0.886534, 1.12628, 1.61529", \
            "0.72273, 0.785983, 0.908264, 1.148, 1.63701", \
            "0.791668, 0.854936, 0.977161, 1.21685, 1.70585", \
            "1.00489, 1.06787, 1.18961, 1.42879, 1.91762", \
            "1.41698, 1.47907, 1.59939, 1.8371, 2.32518");
        }
        rise_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.133514, 0.200611, 0.352855, 0.730983, 1.67647", \
            "0.133515, 0.200635, 0.352864, 0.730994, 1.67647", \
            "0.133576, 0.200584, 0.352925, 0.731036, 1.67648", \
            "0.13465, 0.201655, 0.353904, 0.73157, 1.67658", \
            "0.139528, 0.205879, 0.357641, 0.733779, 1.67695");
        }
        fall_transition (delay_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.14703, 0.195214, 0.298861, 0.534828, 1.1073", \
            "0.146875, 0.195208, 0.298827, 0.534784, 1.10729", \
            "0.146984, 0.195121, 0.298869, 0.534832, 1.1073", \
            "0.146252, 0.19426, 0.297973, 0.53432, 1.10712", \
            "0.146683, 0.19349, 0.296415, 0.533166, 1.10668");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.452533, 0.466413, 0.492295, 0.560385, 0.649401", \
            "0.451985, 0.465863, 0.491738, 0.559831, 0.648859", \
            "0.453472, 0.467307, 0.49315, 0.561119, 0.650276", \
            "0.469966, 0.486363, 0.515205, 0.583957, 0.674757", \
            "0.53947, 0.552654, 0.593267, 0.660933, 0.762984");
        }
        fall_power (power_3) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.589602, 0.625795, 0.647062, 0.664791, 0.70073", \
            "0.589037, 0.625219, 0.64651, 0.664249, 0.700171", \
            "0.590114, 0.626351, 0.647949, 0.665741, 0.701701", \
            "0.611221, 0.647074, 0.668631, 0.686379, 0.722316", \
            "0.695123, 0.728851, 0.746965, 0.763395, 0.798955");
        }
      }
    }
  }
}
