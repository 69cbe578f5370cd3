/* Test input for tests/test_char_constraints.py: gate_clean.lib with the rise_constraint and
   fall_constraint tables of setup_rising swapped, by tests/cases/constraints/make_gate_cases.py. */
/* Written by ratehalfclock/liberty.py from build/dev/schem/char; do not edit. */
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
    index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
  }

  power_lut_template (power_1) {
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

  cell (rhc_detcg_1) {
    /* cells/rhc_detcg_1.spice, 2053 simulator runs */
    area : 72.2832;
    cell_leakage_power : 0.327579;
    leakage_power () {
      when : "!EN & !CLK & !GCLK";
      value : 0.322182;
    }
    leakage_power () {
      when : "!EN & !CLK & GCLK";
      value : 0.321085;
    }
    leakage_power () {
      when : "!EN & CLK & !GCLK";
      value : 0.322183;
    }
    leakage_power () {
      when : "!EN & CLK & GCLK";
      value : 0.321085;
    }
    leakage_power () {
      when : "EN & !CLK & !GCLK";
      value : 0.32241;
    }
    leakage_power () {
      when : "EN & !CLK & GCLK";
      value : 0.344639;
    }
    leakage_power () {
      when : "EN & CLK & !GCLK";
      value : 0.322408;
    }
    leakage_power () {
      when : "EN & CLK & GCLK";
      value : 0.344639;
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
      capacitance : 0.004233;
      rise_capacitance : 0.0042407;
      fall_capacitance : 0.0042253;
      internal_power () {
        when : "!CLK";
        rise_power (scalar) {
          values ("0.11119");
        }
        fall_power (scalar) {
          values ("0.131092");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (scalar) {
          values ("0.11121");
        }
        fall_power (scalar) {
          values ("0.130803");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.207642, 0.180249, 0.169425", \
            "0.303656, 0.277083, 0.270133", \
            "0.564658, 0.54082, 0.556836");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.557007, 0.512695, 0.549495", \
            "0.612065, 0.56748, 0.604281", \
            "0.698345, 0.654307, 0.68917");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : setup_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.575684, 0.496729, 0.404574", \
            "0.630469, 0.551514, 0.459359", \
            "0.716748, 0.638066, 0.542038");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.231445, 0.181494, 0.118717", \
            "0.326854, 0.27745, 0.211906", \
            "0.577342, 0.523836, 0.458293");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_rising;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.191528, -0.167896, -0.195418", \
            "-0.257723, -0.232723, -0.256649", \
            "-0.382658, -0.350002, -0.368947");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.101807, -0.0631348, -0.00870768", \
            "-0.196553, -0.171183, -0.122843", \
            "-0.321488, -0.312865, -0.334089");
        }
      }
      timing () {
        related_pin : CLK;
        timing_type : hold_falling;
        rise_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("-0.156372, -0.0634521, 0.102922", \
            "-0.222816, -0.133724, 0.0296061", \
            "-0.356719, -0.272275, -0.121396");
        }
        fall_constraint (constraint_1) {
          index_1 ("0.03, 0.3, 1");
          index_2 ("0.03, 0.3, 1");
          values ("0.00549316, 0.0890137, 0.236523", \
            "-0.0797477, 0.00623372, 0.155957", \
            "-0.204992, -0.118464, 0.0315365");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      clock : true;
      capacitance : 0.00212713;
      rise_capacitance : 0.00213699;
      fall_capacitance : 0.00211726;
      internal_power () {
        when : "!EN";
        rise_power (scalar) {
          values ("0.0395994");
        }
        fall_power (scalar) {
          values ("0.0630718");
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
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.376045, 0.440699, 0.570041, 0.854603, 1.52073", \
            "0.393293, 0.457967, 0.587303, 0.871859, 1.53799", \
            "0.434043, 0.498699, 0.628007, 0.912539, 1.57865", \
            "0.488691, 0.553287, 0.682538, 0.966973, 1.63305", \
            "0.500089, 0.564438, 0.69337, 0.977586, 1.64347");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.336385, 0.400666, 0.515785, 0.737375, 1.21121", \
            "0.353478, 0.417774, 0.532879, 0.754467, 1.2283", \
            "0.396816, 0.46103, 0.576051, 0.797646, 1.27149", \
            "0.458226, 0.522114, 0.637034, 0.85867, 1.33259", \
            "0.484003, 0.548315, 0.663895, 0.886326, 1.36065");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.0825545, 0.149567, 0.299947, 0.685003, 1.63926", \
            "0.0826931, 0.149467, 0.299958, 0.685002, 1.63926", \
            "0.0825332, 0.149571, 0.29991, 0.684934, 1.63924", \
            "0.0822986, 0.14939, 0.29977, 0.684851, 1.63919", \
            "0.0819378, 0.148963, 0.299465, 0.684493, 1.63897");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.0874733, 0.137289, 0.238791, 0.474064, 1.06076", \
            "0.0874092, 0.13734, 0.238807, 0.474064, 1.06075", \
            "0.0875444, 0.137426, 0.238782, 0.474081, 1.06073", \
            "0.0878971, 0.137707, 0.239131, 0.474271, 1.06082", \
            "0.0927864, 0.142121, 0.242544, 0.4764, 1.06171");
        }
      }
      timing () {
        related_pin : CLK;
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.360819, 0.425343, 0.554509, 0.83896, 1.50462", \
            "0.383369, 0.447892, 0.577073, 0.861518, 1.52718", \
            "0.451403, 0.515933, 0.645154, 0.929655, 1.59535", \
            "0.620126, 0.684567, 0.813692, 1.09815, 1.76383", \
            "0.956348, 1.02073, 1.14987, 1.43397, 2.0993");
        }
        cell_fall (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.363835, 0.428651, 0.544524, 0.766828, 1.24083", \
            "0.386686, 0.451476, 0.56734, 0.789649, 1.26365", \
            "0.450052, 0.514767, 0.630558, 0.852812, 1.32682", \
            "0.600127, 0.664497, 0.779798, 1.00175, 1.4757", \
            "0.902012, 0.965153, 1.07868, 1.2995, 1.77306");
        }
        rise_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.0817922, 0.14834, 0.29862, 0.683967, 1.63878", \
            "0.081804, 0.148198, 0.298611, 0.684002, 1.63879", \
            "0.081759, 0.14855, 0.298802, 0.684107, 1.63881", \
            "0.0832589, 0.149843, 0.299842, 0.684528, 1.63886", \
            "0.0881093, 0.153808, 0.303074, 0.685726, 1.63899");
        }
        fall_transition (delay_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.0903871, 0.140481, 0.241412, 0.475417, 1.06109", \
            "0.0905426, 0.140476, 0.241378, 0.475467, 1.06108", \
            "0.090103, 0.14016, 0.241181, 0.475346, 1.06106", \
            "0.0900564, 0.139717, 0.240544, 0.474955, 1.06096", \
            "0.0918338, 0.13932, 0.239275, 0.473977, 1.06062");
        }
      }
      internal_power () {
        related_pin : CLK;
        rise_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.228549, 0.242743, 0.288441, 0.358675, 0.40549", \
            "0.22828, 0.242465, 0.288104, 0.358344, 0.405192", \
            "0.232711, 0.246661, 0.292619, 0.363365, 0.410304", \
            "0.258292, 0.271212, 0.316831, 0.390983, 0.438576", \
            "0.342158, 0.352228, 0.390808, 0.479308, 0.529447");
        }
        fall_power (power_1) {
          index_1 ("0.03, 0.1, 0.3, 1, 3");
          index_2 ("0.003, 0.015, 0.045, 0.12, 0.3");
          values ("0.341584, 0.371507, 0.384219, 0.399445, 0.436925", \
            "0.340957, 0.371117, 0.383908, 0.39914, 0.436621", \
            "0.345633, 0.375772, 0.388578, 0.403856, 0.441372", \
            "0.374668, 0.402208, 0.413999, 0.429171, 0.466759", \
            "0.474531, 0.489951, 0.497538, 0.511531, 0.548925");
        }
      }
    }
  }
}
