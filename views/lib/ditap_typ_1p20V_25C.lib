/* DITAP library ditap_typ_1p20V_25C, written by char/liberty.tcl from ngspice runs of char/char.tcl
   (models cornerMOSlv.lib mos_tt, 1.20 V, 25 C, .option reltol=1e-4
   trtol=1 method=gear, largest time step 50 ps, one thread). Units, thresholds, operating
   conditions and table templates (names and index values) as in the kit's sg13g2_stdcell_typ_1p20V_25C.
   Regenerate with make char-build; do not edit.
   How each entry was measured (char/kinds/flop.tcl):
   - delay: clock 50 % to output 50 %; transition: 20-80 %; input slews are 20-80 % times of
     rail-to-rail ramps (slew/0.6 from rail to rail).
   - output tables: at each (clock slew, load) the worst (greatest) delay, transition and
     internal energy over the data histories of a 14-edge sequence: each change of the
     captured value arrives in the phase after the previous active edge or in the phase
     before the edge, after a cycle that also changed the output or one that did not (four
     histories per output direction); D slew 0.100 ns; each clock phase flat for
     max(2 ns, 80 ns/pF x load). Other outputs of the cell carry the least load index.
     Rows at clock slews above the CLK max_transition (the clock slew limit) are measured
     over the histories that still capture right; no timing tool reads them below the limit.
   - internal power and the output load: internal energy = VDD supply energy of the event
     window (from the clock ramp to the middle of the next flat part) less the mean leakage
     over the window, less C_load x VDD^2 for every output that rises in the event, shared
     equally among the outputs that switch. A timing tool adds 0.5 x C x VDD^2 per output
     transition, so a rise and a fall together give the supply energy of both events.
   - clock pin internal power: per state (D and outputs at the edge) on edges that move no
     output, the greatest over the sequence; 0 for a state whose edge moves the output (that
     energy is in the output's internal power).
   - D pin internal power: per state of the outputs, a D change in the phase after the
     active clock edge, where D driven by a flop of the same clock changes (window: the D
     ramp to 1 ns after it), the greater of two histories: after an active edge that
     changed the outputs and after one that captured the value they held. A D change in
     the other phase draws more (its first stage switches at the D change instead of at
     the next clock edge); those energies are in the results file of char/char.tcl, not
     here.
   - the input pins have no internal_power group without "when": the states of each pin
     cover every case, and OpenSTA 3.1.0 adds a group without "when" to the state groups
     (weight 1), which would count the pin's energy twice.
   - pin capacitance: charge from the pin's source from the start of its ramp to 1 ns after
     its end, / VDD, at slew 0.100 ns and load 0.010 pF (the DITAP specification, §12), per
     state; rise/fall_capacitance the greatest state, ranges (least, greatest), capacitance
     the greater of rise and fall.
   - setup and hold: 13-step bisection of the D-to-clock 50 % skew between -ref and +ref
     (ref = 1 ns + half of both ramps, whose delays are the reference); a step passes when
     every output crosses VDD/2 towards the captured value with a delay at most 1.10 x the
     reference delay and stays on that side until 0.5 ns after the ramp of the clock edge
     that ends the phase after the judged edge; that phase lasts 5.0 ns (half of the §12
     ref_clk period, the slowest clock of the specification); load 0.010 pF. The value is
     the passing end of the final interval.
   - min_pulse_width: the least width (50 % to 50 %) of the pulse, at whose edges captures of
     1 and of 0 pass as setup and hold do (the phase after the judged edge: 5.0 ns);
     12-step bisection between the triangular pulse (width = slew/0.6) and 5 ns + slew/0.6;
     a triangular pulse that passes gives its width.
   - CLK max_transition: the lesser of 0.95 x the clock slew limit (a guard: another data
     history may fail slightly below the limit this sequence finds) and the greatest table
     slew. The limit: the greatest clock slew (10-step bisection of log(slew) between the
     least index and 20 ns) at which the history sequence (D moving in either clock phase,
     least load index) captures every value right at VDD/2 and holds it to the next active
     edge, with no other output crossing of VDD/2, with every clock phase flat for 2 ns
     and, at a corner below 125 C, also with every clock phase as long as the longest phase
     of the lowest clock rate the datasheet states for this corner's MOS section and VDD
     (F4, at 125 C): after a slow clock edge a dynamic output can drift through the phase
     that follows, so the limit holds for every clock from that rate up. At the corner at
     125 C the datasheet's lowest clock rate is found at this CLK max_transition instead
     (the results file of char/char.tcl holds both, f4 and slew_long_phase).
   - D max_transition: the greatest index of its constraint and power tables.
   - leakage: each state set by a capture and held up to 81.92 us, outputs loaded with 0.010 pF
     (the §12 output load); the supply power mean over
     doubling windows from [10, 20] ns; the value is the first window mean within 5 % of the
     next one while the outputs are still right (a state that does not settle so takes the
     least mean while the outputs are right, and is a listed miss).
   - cell_leakage_power: the mean of the states. */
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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (dfnt_tspc_1) {
    area : 16.3296;
    cell_footprint : "dfnt_tspc";
    cell_leakage_power : -35.2425;
    leakage_power () {
      value : 16.9964;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 121.31;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : -475.201;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : -146.303;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : 50.3624;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 99.0565;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : -61.6933;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 113.531;
      when : "!CLK&D&!Q_N";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0373151, 0.188517, 0.292078, 0.461904, 0.746032, 1.21969, 2.00909", \
            "0.0649532, 0.221243, 0.325954, 0.49877, 0.787482, 1.26907, 2.07163", \
            "0.0800174, 0.251648, 0.357098, 0.530587, 0.820955, 1.30487, 2.11178", \
            "0.0933427, 0.31211, 0.418103, 0.592142, 0.883965, 1.37038, 2.18114", \
            "0.0958218, 0.417728, 0.538545, 0.713661, 1.00647, 1.49493, 2.30926", \
            "0.054464, 0.545306, 0.723952, 0.947644, 1.24831, 1.73834, 2.55558", \
            "-0.107773, 0.65966, 0.930494, 1.26513, 1.68573, 2.21916, 3.03906" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289743, 0.239743, 0.385512, 0.62522, 1.02845, 1.70037, 2.82117", \
            "0.0408573, 0.243617, 0.392331, 0.636262, 1.04564, 1.72879, 2.86799", \
            "0.0587171, 0.24523, 0.394325, 0.639588, 1.05105, 1.73794, 2.88301", \
            "0.0890315, 0.262624, 0.399052, 0.642545, 1.05608, 1.74613, 2.89664", \
            "0.139287, 0.33362, 0.44618, 0.660436, 1.06008, 1.75336, 2.90888", \
            "0.242066, 0.493539, 0.606644, 0.777564, 1.11683, 1.76316, 2.919", \
            "0.325504, 0.804191, 0.935906, 1.12555, 1.40329, 1.92999, 2.96229" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.101129, 0.178014, 0.225007, 0.301965, 0.429931, 0.64295, 0.998143", \
            "0.135783, 0.213815, 0.26126, 0.338594, 0.467526, 0.680681, 1.03592", \
            "0.160143, 0.239168, 0.287181, 0.364186, 0.492972, 0.70674, 1.06174", \
            "0.189876, 0.274091, 0.322432, 0.400186, 0.529024, 0.742695, 1.09794", \
            "0.220959, 0.311496, 0.36078, 0.439493, 0.569054, 0.782719, 1.13805", \
            "0.236745, 0.340357, 0.390387, 0.469183, 0.598519, 0.814013, 1.17016", \
            "0.174802, 0.31048, 0.365456, 0.446439, 0.576212, 0.790769, 1.14699" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0289861, 0.115129, 0.176625, 0.279964, 0.453883, 0.743074, 1.22498", \
            "0.0305183, 0.116234, 0.17736, 0.2802, 0.454526, 0.743534, 1.22534", \
            "0.0335673, 0.116758, 0.17748, 0.280538, 0.454322, 0.743554, 1.22554", \
            "0.0353538, 0.119669, 0.179464, 0.281241, 0.454436, 0.743236, 1.22541", \
            "0.0415189, 0.122257, 0.181736, 0.283538, 0.455775, 0.744074, 1.22514", \
            "0.0609643, 0.134833, 0.188716, 0.28612, 0.456574, 0.745136, 1.22635", \
            "0.0789196, 0.155092, 0.204853, 0.296498, 0.4606, 0.74514, 3.35419" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773125, 0.0081069, 0.00823771, 0.00826955, 0.00832068, 0.00828917, 0.00825803", \
            "0.00761964, 0.00792174, 0.00803697, 0.00806551, 0.00809688, 0.00809384, 0.00803198", \
            "0.0075533, 0.0078575, 0.00795562, 0.00801184, 0.00801432, 0.00799403, 0.00796552", \
            "0.00752183, 0.00782102, 0.00791393, 0.00794494, 0.00794833, 0.00792731, 0.00788132", \
            "0.00763655, 0.00780625, 0.00787593, 0.00791729, 0.00791428, 0.0078896, 0.00783945", \
            "0.00780963, 0.00796119, 0.00800118, 0.00794565, 0.00794295, 0.00791425, 0.00786086", \
            "0.00792623, 0.00803955, 0.00804297, 0.00804395, 0.00799844, 0.00796367, 0.00791236" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0115355, 0.0111119, 0.0111176, 0.0111306, 0.0111684, 0.0112146, 0.0112533", \
            "0.0113795, 0.0108218, 0.0108403, 0.0108568, 0.010921, 0.0109489, 0.0110186", \
            "0.011152, 0.0106624, 0.0107082, 0.0107338, 0.0107958, 0.0108664, 0.0109245", \
            "0.0109928, 0.0106151, 0.0106192, 0.0106604, 0.0107316, 0.0108023, 0.0108657", \
            "0.0109605, 0.010665, 0.0106662, 0.0107041, 0.0107455, 0.0107916, 0.0108515", \
            "0.0111331, 0.0109035, 0.0108919, 0.0109027, 0.0109398, 0.0109865, 0.0110377", \
            "0.0116769, 0.0113394, 0.0113287, 0.0113298, 0.0113347, 0.011351, 0.0113828" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.40558;
      capacitance : 0.00742602;
      rise_capacitance : 0.00742602;
      rise_capacitance_range (0.00563284, 0.00742602);
      fall_capacitance : 0.00663427;
      fall_capacitance_range (0.00549218, 0.00663427);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0869207, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0966843, 0.8616, 2.106, 4.18" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00478639, -0.00494673, -0.00498327, -0.00501381, -0.00511568, -0.00529204, -0.00541682" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0052736, 0.00537518, 0.00539951, 0.00542341, 0.00542823, 0.00543904, 0.00545071" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00254878, 0.00250494, 0.00249213, 0.00244694, 0.00243865, 0.00268637, 0.00384475" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        when : "D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00155273, -0.00187051, -0.00192425, -0.0019909, -0.00193879, -0.00175652, -0.00175652" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00214142, -0.00230399, -0.00238647, -0.00242923, -0.00238039, -0.00244408, -0.00289801" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00337504, 0.00350475, 0.00354691, 0.00349946, 0.00337682, 0.00320099, 0.00318044" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00347527;
      rise_capacitance : 0.00347527;
      rise_capacitance_range (0.00274759, 0.00347527);
      fall_capacitance : 0.00345613;
      fall_capacitance_range (0.00273346, 0.00345613);
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0385115, -0.112247, -0.0787617, 0.449528", \
            "-0.118248, -0.178974, -0.137597, 0.56114", \
            "-0.183777, -0.240642, -0.206191, 0.470222", \
            "-0.291094, -0.354902, -0.338762, 0.242766" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0568862, 0.166253, 0.181758, 0.160708", \
            "0.0525938, 0.171252, 0.162449, 0.109134", \
            "0.101986, 0.264889, 0.225901, 0.127415", \
            "0.203159, 0.447709, 0.365054, 0.213684" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0707302, 0.198374, 0.279705, 0.482124", \
            "0.199786, 0.297987, 0.378239, 0.607544", \
            "0.306464, 0.383088, 0.464689, 0.700783", \
            "0.445737, 0.513877, 0.600671, 0.835771" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131644, 0.238966, 0.348369, 0.584462", \
            "0.25838, 0.35931, 0.453402, 0.690039", \
            "0.340796, 0.432187, 0.515479, 0.752355", \
            "0.418447, 0.495831, 0.569323, 0.801632" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00161318, -0.00175861, -0.00178725, -0.00180377, -0.00180948, -0.00182412, -0.00183918" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00166944, 0.00179641, 0.00183595, 0.00185429, 0.00186796, 0.00188254, 0.0018979" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00157104, -0.00173529, -0.00177413, -0.00179905, -0.00182085, -0.00183986, -0.00185487" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00600393, 0.00591296, 0.00587331, 0.00578319, 0.00577424, 0.00577796, 0.00576992" \
          );
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
  }
  cell (dfpt_tspc_1) {
    area : 16.3296;
    cell_footprint : "dfpt_tspc";
    cell_leakage_power : 85.9665;
    leakage_power () {
      value : 92.0893;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 86.7427;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 64.3515;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 142.936;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 82.0881;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 90.705;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 86.8673;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 41.9521;
      when : "CLK&D&!Q_N";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0823082, 0.164067, 0.217977, 0.306591, 0.454078, 0.699761, 1.10915", \
            "0.118522, 0.200737, 0.254529, 0.343346, 0.491281, 0.737288, 1.1468", \
            "0.145262, 0.228823, 0.282681, 0.3716, 0.519787, 0.76553, 1.17521", \
            "0.180983, 0.26801, 0.322174, 0.411521, 0.559238, 0.805105, 1.21482", \
            "0.224597, 0.317953, 0.372532, 0.461989, 0.610098, 0.855839, 1.26569", \
            "0.263181, 0.370099, 0.424824, 0.51387, 0.661919, 0.908428, 1.31799", \
            "0.242684, 0.382984, 0.441225, 0.530731, 0.67837, 0.92412, 1.33404" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0261056, 0.13405, 0.211607, 0.340273, 0.552659, 0.908305, 1.50155", \
            "0.0278554, 0.134635, 0.211985, 0.340562, 0.553019, 0.908523, 1.50191", \
            "0.0306859, 0.13495, 0.212125, 0.34063, 0.553254, 0.908801, 1.50197", \
            "0.0337072, 0.136115, 0.212451, 0.340288, 0.55329, 0.908654, 1.50189", \
            "0.0414466, 0.138005, 0.213476, 0.339924, 0.553412, 0.908804, 1.50178", \
            "0.0609974, 0.148373, 0.217747, 0.341925, 0.55351, 0.908785, 1.50153", \
            "0.0810531, 0.308008, 0.345017, 0.432597, 0.608546, 0.934539, 1.50923" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308631, 0.146742, 0.225556, 0.354814, 0.571175, 0.931852, 1.53262", \
            "0.0598353, 0.181577, 0.26176, 0.393214, 0.613878, 0.982017, 1.59547", \
            "0.0765312, 0.214734, 0.295423, 0.427854, 0.649909, 1.02106, 1.64047", \
            "0.0941645, 0.280271, 0.361008, 0.494473, 0.71903, 1.09359, 1.71805", \
            "0.106319, 0.387621, 0.49036, 0.627656, 0.853434, 1.23043, 1.85891", \
            "0.0873013, 0.525452, 0.679218, 0.87077, 1.1157, 1.49427, 2.12598", \
            "-0.0316733, 0.67035, 0.908266, 1.1993, 1.56115, 2.01314, 2.64868" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207379, 0.173396, 0.280135, 0.456381, 0.750221, 1.23998, 2.05703", \
            "0.0323893, 0.177157, 0.286495, 0.466528, 0.76672, 1.26733, 2.10267", \
            "0.0470331, 0.180959, 0.28898, 0.470851, 0.773781, 1.27926, 2.12185", \
            "0.0755515, 0.201859, 0.299073, 0.474637, 0.779903, 1.28937, 2.13882", \
            "0.122304, 0.276954, 0.352243, 0.501971, 0.78686, 1.29762, 2.15298", \
            "0.220245, 0.422092, 0.508606, 0.629625, 0.861601, 1.31933, 2.16423", \
            "0.302459, 0.72005, 0.818459, 0.961918, 1.16619, 1.51691, 2.2396" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00329786, 0.00356631, 0.00360995, 0.00371741, 0.00377956, 0.00386108, 0.00390543", \
            "0.0027203, 0.00286723, 0.00290628, 0.0030752, 0.00320522, 0.0033163, 0.00338052", \
            "0.00239595, 0.00256673, 0.00264463, 0.00281936, 0.00296979, 0.00309663, 0.00317505", \
            "0.00227706, 0.00236224, 0.00242848, 0.002633, 0.00282357, 0.00297211, 0.00307765", \
            "0.00230677, 0.00241329, 0.00248698, 0.00253209, 0.00279355, 0.00297469, 0.0031155", \
            "0.00268208, 0.00265563, 0.00267824, 0.0028737, 0.00305427, 0.00318452, 0.00334144", \
            "0.00337463, 0.00320658, 0.00319294, 0.00331737, 0.00348972, 0.0036345, 0.0037621" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00127222, -0.00133078, -0.0013347, -0.00134042, -0.00134382, -0.00134594, -0.0013587", \
            "-0.00147331, -0.00155122, -0.00155876, -0.00156538, -0.00156382, -0.00156844, -0.0015733", \
            "-0.00153893, -0.00162898, -0.00164244, -0.00164797, -0.00165402, -0.00165238, -0.00166095", \
            "-0.00156794, -0.00170309, -0.00171641, -0.00172216, -0.00171983, -0.00172595, -0.00172645", \
            "-0.00148349, -0.00173239, -0.00175439, -0.00176563, -0.00177265, -0.00177722, -0.00177917", \
            "-0.00128307, -0.00171947, -0.00176135, -0.00179006, -0.0018074, -0.00181607, -0.00182119", \
            "-0.00117654, -0.00163083, -0.00171321, -0.00177086, -0.00180994, -0.00183449, -0.00184929" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 1.56756;
      capacitance : 0.00745666;
      rise_capacitance : 0.00645212;
      rise_capacitance_range (0.00555724, 0.00645212);
      fall_capacitance : 0.00745666;
      fall_capacitance_range (0.00549018, 0.00745666);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0832593, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.107668, 0.8616, 2.106, 8.81286" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00468268, -0.0048289, -0.00486328, -0.00496129, -0.00507657, -0.00523311, -0.00527457" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0062581, 0.00639467, 0.00642443, 0.00640065, 0.00636996, 0.00611127, 0.00549517" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00937301, 0.00930789, 0.00929703, 0.00927152, 0.00930689, 0.00943592, 0.0115769" \
          );
        }
      }
      internal_power () {
        when : "D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0, 0, 0, 0, 0, 0, 0" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0100534, 0.0100735, 0.00999794, 0.00992902, 0.00987011, 0.00996399, 0.0105718" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00242431, -0.00260188, -0.00266254, -0.0027338, -0.00277644, -0.00280955, -0.00283607" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00300481, 0.0031643, 0.00323379, 0.00323069, 0.00315543, 0.00296524, 0.00285605" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00344456;
      rise_capacitance : 0.00343994;
      rise_capacitance_range (0.00274, 0.00343994);
      fall_capacitance : 0.00344456;
      fall_capacitance_range (0.00274789, 0.00344456);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0437974, 0.172254, 0.217604, 0.238788", \
            "0.0127072, 0.156716, 0.17639, 0.173584", \
            "0.0252441, 0.214578, 0.21074, 0.169887", \
            "0.0644348, 0.338575, 0.301347, 0.206098" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0450559, -0.112247, -0.0605859, 0.393431", \
            "-0.113659, -0.172614, -0.122443, 0.371229", \
            "-0.155504, -0.210335, -0.164498, 0.317526", \
            "-0.224385, -0.286156, -0.255841, 0.182074" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.142467, 0.226259, 0.309998, 0.482882", \
            "0.280265, 0.35931, 0.424307, 0.593794", \
            "0.380682, 0.453402, 0.50714, 0.675502", \
            "0.491979, 0.552547, 0.596626, 0.758643" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0883499, 0.202963, 0.263044, 0.418447", \
            "0.204728, 0.292536, 0.356418, 0.537938", \
            "0.289298, 0.350356, 0.417689, 0.611794", \
            "0.391157, 0.441694, 0.513705, 0.714388" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000104196, -0.000278387, -0.000340618, -0.000389589, -0.000390584, -0.000374941, -0.000398035" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00202779, 0.00208183, 0.00208244, 0.00208254, 0.00205927, 0.00204229, 0.00205032" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00188592, -0.00196676, -0.00198597, -0.00199129, -0.00200557, -0.00201627, -0.00202372" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0027214, 0.00270406, 0.00268977, 0.0026925, 0.00272269, 0.0027476, 0.00275608" \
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
