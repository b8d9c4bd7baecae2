/* DITAP library ditap_fast_1p32V_m40C: written by char/liberty.tcl from ngspice runs of
   char/char.tcl (models cornerMOSlv.lib mos_ff, 1.32 V, -40 C).
   Units, thresholds and operating conditions as in the kit's sg13g2_stdcell_fast_1p32V_m40C.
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
library (ditap_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ditap_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ditap_fast_1p32V_m40C;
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
    cell_leakage_power : 179.539;
    leakage_power () {
      value : 236.914;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 196.491;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 252.358;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 233.721;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 188.212;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 189.991;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 79.0939;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : 59.5287;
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
            "0.0578395, 0.110571, 0.200747", \
            "0.0847177, 0.13863, 0.229141", \
            "0.111692, 0.17122, 0.262326" \
          );
        }
        rise_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0183828, 0.0862495, 0.216856", \
            "0.0207843, 0.086745, 0.216988", \
            "0.0246877, 0.0883316, 0.217351" \
          );
        }
        cell_fall (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0231456, 0.102211, 0.245386", \
            "0.0436652, 0.134337, 0.280916", \
            "0.0495553, 0.217523, 0.373207" \
          );
        }
        fall_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0145705, 0.122285, 0.321732", \
            "0.0280565, 0.124921, 0.328522", \
            "0.0645404, 0.166706, 0.338389" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00383407, 0.00415425, 0.00426866", \
            "0.00296458, 0.00319015, 0.00344323", \
            "0.00279463, 0.00289571, 0.0031205" \
          );
        }
        fall_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "-0.00180521, -0.00187769, -0.00189129", \
            "-0.00205752, -0.00216501, -0.00218045", \
            "-0.00202647, -0.00229747, -0.00233415" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00768922;
      rise_capacitance : 0.00653193;
      rise_capacitance_range (0.00587841, 0.00653193);
      fall_capacitance : 0.00768922;
      fall_capacitance_range (0.0059489, 0.00768922);
      internal_power () {
        when : "!D&Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00609611, -0.00614262, -0.00647862" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0080967, 0.00815403, 0.00793121" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00311545, -0.00334888, -0.0034861" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00384624, 0.00402602, 0.0038692" \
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
            "0.0128438, 0.0128153, 0.0126727" \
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
            "0.0117472, 0.0117424, 0.0117417" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00230289, -0.00237287, -0.00249118" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00913349, 0.00918444, 0.0090537" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00360246;
      rise_capacitance : 0.00358978;
      rise_capacitance_range (0.00288578, 0.00358978);
      fall_capacitance : 0.00360246;
      fall_capacitance_range (0.00290555, 0.00360246);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0312988, 0.0603516, 0.0840088", \
            "0.022583, 0.0516357, 0.0723877", \
            "0.0283936, 0.0657471, 0.0806885" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0338623, -0.0550293, -0.0678955", \
            "-0.0504639, -0.0683105, -0.0803467", \
            "-0.0695557, -0.0828369, -0.0965332" \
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
            "0.0943604, 0.10498, 0.140869", \
            "0.123291, 0.133179, 0.167969", \
            "0.171265, 0.179688, 0.211548" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0584717, 0.0822754, 0.125488", \
            "0.0819092, 0.100586, 0.141235", \
            "0.117432, 0.128784, 0.165771" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00159627, -0.00172749, -0.00172338" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00301063, 0.00302121, 0.00299105" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00440069, 0.00445915, 0.00587703" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00962339, 0.00948868, 0.0103147" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00140221, 0.00136583, 0.00207683" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00631701, 0.00625494, 0.00665287" \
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
