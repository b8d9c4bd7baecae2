/* DITAP library ditap_slow_1p08V_125C: written by char/liberty.tcl from ngspice runs of
   char/char.tcl (models cornerMOSlv.lib mos_ss, 1.08 V, 125 C).
   Units, thresholds and operating conditions as in the kit's sg13g2_stdcell_slow_1p08V_125C.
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
library (ditap_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ditap_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ditap_slow_1p08V_125C;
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
    cell_leakage_power : 561.054;
    leakage_power () {
      value : 637.702;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 91.5498;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 862.482;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 478.395;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 715.437;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 498.279;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 584.166;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : 620.419;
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
            "0.125644, 0.253085, 0.475144", \
            "0.169491, 0.297972, 0.520476", \
            "0.256891, 0.389014, 0.611858" \
          );
        }
        rise_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0388945, 0.205537, 0.521462", \
            "0.0410362, 0.206472, 0.522022", \
            "0.0465324, 0.207585, 0.522308" \
          );
        }
        cell_fall (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0457822, 0.232714, 0.572625", \
            "0.0808142, 0.272115, 0.619362", \
            "0.139612, 0.375857, 0.731288" \
          );
        }
        fall_transition (ditap_delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0332233, 0.283002, 0.744665", \
            "0.0381944, 0.289331, 0.760994", \
            "0.0822306, 0.298784, 0.776665" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.00286087, 0.00310809, 0.00305054", \
            "0.00248815, 0.00264018, 0.0026107", \
            "0.00198245, 0.00213771, 0.00209451" \
          );
        }
        fall_power (ditap_power_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "-0.000867409, -0.000942337, -0.000959574", \
            "-0.00101167, -0.00108348, -0.00110282", \
            "-0.00115015, -0.00121025, -0.00123376" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00637842;
      rise_capacitance : 0.00637842;
      rise_capacitance_range (0.00540965, 0.00637842);
      fall_capacitance : 0.00618779;
      fall_capacitance_range (0.00546682, 0.00618779);
      internal_power () {
        when : "!D&Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00371439, -0.00369709, -0.00378641" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00490348, 0.00501404, 0.00500209" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00188823, -0.00199019, -0.00209973" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00237657, 0.00246608, 0.00252986" \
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
            "0.00810896, 0.00814146, 0.00806728" \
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
            "0.00758983, 0.00756066, 0.00751493" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.00140065, -0.00142182, -0.00147153" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00574471, 0.00579556, 0.00577854" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.00313161;
      rise_capacitance : 0.00313161;
      rise_capacitance_range (0.00259059, 0.00313161);
      fall_capacitance : 0.00298374;
      fall_capacitance_range (0.00261373, 0.00298374);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0707275, 0.114307, 0.20437", \
            "0.04375, 0.0885742, 0.178638", \
            "0.0200928, 0.0707275, 0.159131" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0753662, -0.107739, -0.179541", \
            "-0.105664, -0.137207, -0.204028", \
            "-0.16626, -0.193652, -0.250928" \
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
            "0.222168, 0.230957, 0.284424", \
            "0.25769, 0.266113, 0.320312", \
            "0.348145, 0.356567, 0.408936" \
          );
        }
        fall_constraint (ditap_constraint_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.132812, 0.155884, 0.237915", \
            "0.163574, 0.186279, 0.266479", \
            "0.243408, 0.261353, 0.328735" \
          );
        }
      }
      internal_power () {
        when : "CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.000779644, -0.000909253, -0.000963145" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00181201, 0.00183335, 0.00182173" \
          );
        }
      }
      internal_power () {
        when : "!CLK";
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00304658, 0.0029525, 0.00294614" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00611284, 0.00599846, 0.00588282" \
          );
        }
      }
      internal_power () {
        rise_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00113347, 0.00102162, 0.000991497" \
          );
        }
        fall_power (ditap_passive_3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00396242, 0.0039159, 0.00385228" \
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
