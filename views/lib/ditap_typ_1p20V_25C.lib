/* DITAP library ditap_typ_1p20V_25C: written by char/liberty.tcl from ngspice runs of
   char/char.tcl (models cornerMOSlv.lib mos_tt, 1.20 V, 25 C).
   Units, thresholds and operating conditions as in the kit's sg13g2_stdcell_typ_1p20V_25C.
   Measured so: delay CLK 50 % to Q_N 50 %; transition 20-80 %; input slews are 20-80 %
   times of rail-to-rail ramps. Setup and hold: 12-step bisection of the D-to-CLK skew; a
   capture passes when Q_N takes the value with a CLK->Q_N delay at most 10 % above the
   delay with D 1 ns from the edge and still holds it 1.2 ns after the edge (load
   0.010 pF). Internal energy: supply energy of the event less leakage over the window,
   less C_load*VDD^2 for a rising Q_N. Pin capacitance: charge from the pin's source
   over its ramp / VDD, the greatest of the measured states. Leakage: supply power over
   0.80-0.95 us of a 1 us hold of each state. CLK max_transition: the greatest CLK slew
   (up to the kit's greatest slew index) at which captures 1,0,0,1,1,0 are right.
   Regenerate with make char-build; do not edit. */
library (ditap_typ_1p20V_25C) {
  comment : "DITAP dual-edge TSPC timing cells for ihp-sg13g2";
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
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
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
  operating_conditions (ditap_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ditap_typ_1p20V_25C;
  lu_table_template (ditap_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (ditap_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  power_lut_template (ditap_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  power_lut_template (ditap_passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294");
  }
  cell (dfpt_tspc_1) {
    area : 16.3296;
    cell_footprint : "dfpt_tspc";
    cell_leakage_power : 98.4588;
    leakage_power () {
      value : 124.271;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 47.0292;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 145.258;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 99.9559;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 117.549;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 135.899;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 58.8023;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : 58.9059;
      when : "CLK&D&Q_N";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.0648;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0815422, 0.163105, 0.305112", \
            "0.118121, 0.200375, 0.342803", \
            "0.176882, 0.264409, 0.40717" \
          );
        }
        rise_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0257097, 0.133066, 0.337512", \
            "0.0274713, 0.13369, 0.337845", \
            "0.0320625, 0.135291, 0.338132" \
          );
        }
        cell_fall (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0307547, 0.144397, 0.350637", \
            "0.0603326, 0.18039, 0.391448", \
            "0.0928456, 0.278728, 0.494068" \
          );
        }
        fall_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0202768, 0.172604, 0.454321", \
            "0.0311559, 0.176558, 0.464619", \
            "0.0700645, 0.199699, 0.472408" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00334352, 0.00364801, 0.0037145", \
            "0.00276043, 0.00294423, 0.00310329", \
            "0.00220109, 0.00237902, 0.00257275" \
          );
        }
        fall_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "-0.00126156, -0.00134023, -0.00135236", \
            "-0.0014665, -0.00155111, -0.00156346", \
            "-0.00159886, -0.00169546, -0.00171043" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00691127;
      rise_capacitance : 0.00674463;
      rise_capacitance_range (0.00563296, 0.00674463);
      fall_capacitance : 0.00691127;
      fall_capacitance_range (0.00570062, 0.00691127);
      internal_power () {
        when : "!D&Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00475194, -0.00477269, -0.0049219" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0063411, 0.00645517, 0.00639429" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00242378, -0.00258828, -0.00272116" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00303139, 0.00318215, 0.00320825" \
          );
        }
      }
      internal_power () {
        when : "D&Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0, 0, 0" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0102744, 0.0103246, 0.0101893" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0, 0, 0" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00951342, 0.00950289, 0.00945246" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00179393, -0.00184024, -0.00191077" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00729008, 0.0073662, 0.00731107" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00339536;
      rise_capacitance : 0.00339536;
      rise_capacitance_range (0.00273017, 0.00339536);
      fall_capacitance : 0.00328229;
      fall_capacitance_range (0.00275222, 0.00328229);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.04375, 0.0802734, 0.140454", \
            "0.0263184, 0.064502, 0.122192", \
            "0.0163574, 0.0624268, 0.120117" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0500488, -0.0786865, -0.123926", \
            "-0.0757812, -0.101099, -0.143433", \
            "-0.11189, -0.132642, -0.172485" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.1427, 0.152222, 0.200562", \
            "0.176758, 0.185913, 0.234985", \
            "0.244873, 0.253296, 0.300537" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0877686, 0.111938, 0.179321", \
            "0.114868, 0.138306, 0.202026", \
            "0.174194, 0.190308, 0.243408" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00113681, -0.00127916, -0.00132892" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00233125, 0.00236522, 0.00235174" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00368943, 0.00357581, 0.00384005" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00771737, 0.00757864, 0.00754479" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00127631, 0.00114832, 0.00125556" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00502431, 0.00497193, 0.00494827" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
