/* DITAP library ditap_slow_1p08V_125C, written by char/liberty.tcl from ngspice runs of char/char.tcl
   (models cornerMOSlv.lib mos_ss, 1.08 V, 125 C, .option reltol=1e-4
   trtol=1 method=gear, largest time step 50 ps, one thread). Units, thresholds, operating
   conditions and table templates (names and index values) as in the kit's sg13g2_stdcell_slow_1p08V_125C.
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
    cell_leakage_power : 324.321;
    leakage_power () {
      value : 357.768;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 671.464;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : -207.267;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 679.698;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : -0.275214;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 809.045;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : -401.716;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 685.85;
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
            "0.0544175, 0.28901, 0.448921, 0.71277, 1.15432, 1.89006, 3.11703", \
            "0.0861627, 0.324237, 0.486904, 0.755152, 1.20389, 1.95222, 3.19865", \
            "0.111537, 0.357469, 0.520782, 0.790781, 1.24246, 1.99531, 3.25076", \
            "0.141594, 0.421558, 0.585988, 0.857347, 1.31188, 2.06958, 3.33251", \
            "0.174244, 0.549273, 0.714379, 0.987259, 1.44413, 2.20585, 3.4758", \
            "0.180956, 0.754171, 0.963948, 1.24321, 1.702, 2.46718, 3.74313", \
            "0.0985601, 0.998363, 1.31597, 1.70969, 2.2102, 2.9783, 4.25936" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0447454, 0.3671, 0.589199, 0.957974, 1.57628, 2.60733, 4.32699", \
            "0.0499868, 0.373345, 0.599336, 0.974395, 1.60285, 2.65119, 4.39928", \
            "0.0682066, 0.375932, 0.603363, 0.980711, 1.61343, 2.66871, 4.42795", \
            "0.101535, 0.380187, 0.607106, 0.986709, 1.62344, 2.68496, 4.4548", \
            "0.156967, 0.422874, 0.623547, 0.991931, 1.6319, 2.69911, 4.47856", \
            "0.25588, 0.579002, 0.735726, 1.04701, 1.64311, 2.71141, 4.49918", \
            "0.482073, 0.884819, 1.06525, 1.31866, 1.8031, 2.75564, 4.51752" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151391, 0.277217, 0.355978, 0.484952, 0.700867, 1.05938, 1.65677", \
            "0.193979, 0.321939, 0.401071, 0.530751, 0.746527, 1.10533, 1.70305", \
            "0.226528, 0.355026, 0.434814, 0.564604, 0.780904, 1.13993, 1.73704", \
            "0.276603, 0.407798, 0.487727, 0.617857, 0.834406, 1.19353, 1.79095", \
            "0.341554, 0.482265, 0.5633, 0.694053, 0.910669, 1.26987, 1.86772", \
            "0.41057, 0.563457, 0.645307, 0.777036, 0.995742, 1.35559, 1.95284", \
            "0.444607, 0.625127, 0.710043, 0.841988, 1.05946, 1.42028, 2.01983" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0452169, 0.189366, 0.292542, 0.465371, 0.754871, 1.23742, 2.04215", \
            "0.0479516, 0.190886, 0.293569, 0.466101, 0.755496, 1.23815, 2.04274", \
            "0.0485373, 0.191502, 0.293891, 0.466372, 0.755678, 1.2384, 2.04295", \
            "0.0539471, 0.192903, 0.294553, 0.466537, 0.755778, 1.23839, 2.0431", \
            "0.0598492, 0.198274, 0.298253, 0.468294, 0.755996, 1.23829, 2.04293", \
            "0.0737617, 0.2044, 0.302185, 0.471824, 0.758812, 1.23949, 2.04305", \
            "0.116341, 0.23339, 0.321435, 0.479715, 0.760337, 1.24172, 2.04518" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00612703, 0.00605777, 0.00587679, 0.00575613, 0.00548686, 0.00500929, 0.00412266", \
            "0.00600918, 0.00599184, 0.00577738, 0.00562084, 0.00531731, 0.00474352, 0.00376395", \
            "0.00599033, 0.00599507, 0.00576699, 0.00559691, 0.00524952, 0.00465447, 0.00364352", \
            "0.00596075, 0.00602825, 0.00581657, 0.00562363, 0.00525064, 0.00462244, 0.00356482", \
            "0.00597523, 0.00611679, 0.00596977, 0.00575382, 0.00537218, 0.00472022, 0.00362503", \
            "0.0060437, 0.0062536, 0.00616373, 0.00600605, 0.00565486, 0.00501642, 0.00391067", \
            "0.00617372, 0.0062952, 0.00630258, 0.00621854, 0.00599459, 0.00547268, 0.00444474" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00918043, 0.00884456, 0.0088711, 0.00888373, 0.00890432, 0.00897532, 0.00902968", \
            "0.00906243, 0.00864245, 0.00866581, 0.00870273, 0.00873149, 0.00878158, 0.00883815", \
            "0.0089744, 0.00854556, 0.00857861, 0.0086035, 0.00865221, 0.00870654, 0.00875261", \
            "0.00876473, 0.00842942, 0.00845728, 0.0085098, 0.00856599, 0.00862101, 0.00866974", \
            "0.00869297, 0.0084232, 0.00842632, 0.00846825, 0.00853289, 0.0085813, 0.00863934", \
            "0.00865534, 0.00847912, 0.00847675, 0.00850583, 0.00855067, 0.00861264, 0.00867187", \
            "0.00882043, 0.00864498, 0.008648, 0.00866024, 0.00869011, 0.0087351, 0.00878854" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00715656;
      rise_capacitance : 0.00715656;
      rise_capacitance_range (0.00537321, 0.00715656);
      fall_capacitance : 0.00641433;
      fall_capacitance_range (0.00519953, 0.00641433);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.136959, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.141841, 0.8616, 2.106, 4.18" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00365983, -0.00382078, -0.00384911, -0.00387053, -0.00390546, -0.00397361, -0.00410952" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0040978, 0.0041854, 0.00421002, 0.00422603, 0.00423213, 0.00423771, 0.00424681" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00211764, 0.00204362, 0.00202092, 0.00199097, 0.00198684, 0.00201559, 0.00224844" \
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
            "-0.000970975, -0.00123333, -0.0013212, -0.00134305, -0.00135816, -0.00132179, -0.00116183" \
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
            "-0.00166063, -0.00178529, -0.00183424, -0.00188829, -0.00188596, -0.00186263, -0.00192436" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00263326, 0.00268608, 0.002715, 0.00276335, 0.00274642, 0.00264709, 0.00252003" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00331478;
      rise_capacitance : 0.00331478;
      rise_capacitance_range (0.0026211, 0.00331478);
      fall_capacitance : 0.00329933;
      fall_capacitance_range (0.00260185, 0.00329933);
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0558794, -0.17543, -0.218109, -0.152369", \
            "-0.174724, -0.27482, -0.309138, -0.225143", \
            "-0.26052, -0.34975, -0.389641, -0.308425", \
            "-0.375996, -0.463177, -0.50966, -0.436219" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0868396, 0.256968, 0.337767, 0.356287", \
            "0.0451813, 0.227578, 0.289135, 0.288734", \
            "0.0706836, 0.300045, 0.345674, 0.316515", \
            "0.146305, 0.462317, 0.490447, 0.421047" \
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
            "0.111004, 0.273558, 0.403401, 0.531398", \
            "0.28203, 0.413366, 0.531596, 0.659103", \
            "0.433694, 0.530989, 0.650413, 0.781681", \
            "0.614784, 0.684024, 0.798872, 0.934395" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.208415, 0.339212, 0.482163, 0.664816", \
            "0.375569, 0.504215, 0.632823, 0.804329", \
            "0.501854, 0.623125, 0.74517, 0.90404", \
            "0.627671, 0.734724, 0.852467, 0.995086" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00120401, -0.00131341, -0.00134915, -0.00136752, -0.00137864, -0.00138754, -0.00139925" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00127904, 0.00134217, 0.00137973, 0.00141087, 0.00142506, 0.00143391, 0.00144475" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00117938, -0.0012984, -0.00133325, -0.00135047, -0.00137206, -0.00138949, -0.00140405" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00485564, 0.00479298, 0.0047747, 0.00471285, 0.0046992, 0.00470284, 0.00468521" \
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
    cell_leakage_power : 533.518;
    leakage_power () {
      value : 209.026;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 341.895;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 587.428;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 952.413;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 495.961;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 542.26;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 704.518;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 434.642;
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
            "0.126722, 0.254567, 0.338678, 0.476605, 0.707267, 1.09203, 1.73264", \
            "0.168826, 0.297542, 0.382315, 0.520572, 0.75136, 1.13633, 1.77731", \
            "0.203777, 0.33295, 0.417269, 0.556178, 0.787335, 1.17262, 1.81348", \
            "0.259906, 0.391867, 0.476475, 0.615027, 0.846438, 1.23135, 1.8728", \
            "0.338149, 0.47754, 0.562584, 0.701353, 0.932526, 1.31751, 1.95857", \
            "0.433772, 0.585749, 0.671018, 0.810563, 1.04236, 1.42706, 2.06783", \
            "0.516553, 0.698939, 0.785683, 0.924478, 1.15598, 1.54146, 2.18304" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0402542, 0.206966, 0.326988, 0.523338, 0.852771, 1.40261, 2.31923", \
            "0.0424123, 0.207827, 0.327742, 0.523862, 0.853238, 1.40308, 2.31973", \
            "0.0439181, 0.208365, 0.32793, 0.524087, 0.853259, 1.4033, 2.31994", \
            "0.0490189, 0.209212, 0.328275, 0.524118, 0.853472, 1.4034, 2.32013", \
            "0.0564319, 0.211706, 0.329222, 0.524611, 0.85375, 1.40325, 2.32009", \
            "0.0727546, 0.217643, 0.331911, 0.525982, 0.854459, 1.40348, 2.31976", \
            "0.115336, 0.244008, 0.345783, 0.531069, 0.855544, 1.4047, 2.32031" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0459625, 0.236744, 0.366022, 0.579207, 0.935969, 1.53059, 2.52212", \
            "0.0800463, 0.273802, 0.404817, 0.622142, 0.986012, 1.59231, 2.60323", \
            "0.10577, 0.308931, 0.441465, 0.659834, 1.02633, 1.63862, 2.65994", \
            "0.139668, 0.377462, 0.511136, 0.73277, 1.10422, 1.72326, 2.75521", \
            "0.179742, 0.513508, 0.649586, 0.873139, 1.2476, 1.87197, 2.91286", \
            "0.206772, 0.723634, 0.908547, 1.14563, 1.52216, 2.15086, 3.19939", \
            "0.167109, 0.990836, 1.27438, 1.62359, 2.06254, 2.69399, 3.74833" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0343129, 0.284663, 0.458957, 0.746459, 1.22813, 2.0319, 3.3722", \
            "0.0398404, 0.290647, 0.468807, 0.762063, 1.25396, 2.07465, 3.44286", \
            "0.055939, 0.293727, 0.473501, 0.769662, 1.26692, 2.09537, 3.47745", \
            "0.0889836, 0.302179, 0.478291, 0.778326, 1.28033, 2.11799, 3.51456", \
            "0.141017, 0.350524, 0.502344, 0.786127, 1.29164, 2.1366, 3.54548", \
            "0.235925, 0.503364, 0.621943, 0.85399, 1.31178, 2.15207, 3.572", \
            "0.448482, 0.795577, 0.941603, 1.13919, 1.49337, 2.21958, 3.5932" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00281273, 0.00304548, 0.00312689, 0.00320328, 0.00323901, 0.00326901, 0.00330458", \
            "0.002396, 0.00254857, 0.00263582, 0.00273226, 0.00281009, 0.00285183, 0.0028967", \
            "0.00219856, 0.00232994, 0.00243692, 0.00256367, 0.00264581, 0.00271467, 0.00276125", \
            "0.00195235, 0.00210132, 0.00221717, 0.00235049, 0.00245145, 0.00253209, 0.00259289", \
            "0.00189545, 0.00198019, 0.00207699, 0.00224325, 0.00236072, 0.00246157, 0.00253847", \
            "0.00195735, 0.00204077, 0.00216236, 0.00225325, 0.00237184, 0.00248828, 0.00258609", \
            "0.00224606, 0.00224548, 0.0023093, 0.00244111, 0.00255171, 0.00265272, 0.00276756" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00087408, -0.000930078, -0.000935086, -0.000951326, -0.00094438, -0.000959127, -0.000952955", \
            "-0.0010293, -0.00107856, -0.00108137, -0.00109624, -0.00110305, -0.00109558, -0.00110728", \
            "-0.00107894, -0.00114236, -0.00114913, -0.00115576, -0.00116582, -0.00117062, -0.00116204", \
            "-0.00113679, -0.00121613, -0.00122635, -0.00122953, -0.00123037, -0.00123457, -0.00122635", \
            "-0.00113385, -0.00125785, -0.00126974, -0.00127583, -0.00127764, -0.0012798, -0.00128038", \
            "-0.00106358, -0.00127502, -0.00129623, -0.00130926, -0.00131547, -0.00131872, -0.00132025", \
            "-0.000915658, -0.00125413, -0.00129327, -0.00132065, -0.00133788, -0.0013479, -0.00135212" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00714324;
      rise_capacitance : 0.00622236;
      rise_capacitance_range (0.00531283, 0.00622236);
      fall_capacitance : 0.00714324;
      fall_capacitance_range (0.00523177, 0.00714324);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.128416, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.162589, 0.8616, 2.106, 4.18" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00362942, -0.00373801, -0.00378231, -0.00381256, -0.00386054, -0.00396603, -0.00408331" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00481867, 0.00494585, 0.00498631, 0.00499754, 0.00499519, 0.00494815, 0.00472786" \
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
            "0.00744904, 0.00738637, 0.00737271, 0.00740302, 0.00739521, 0.00740775, 0.00750547" \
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
            "0.00794574, 0.007972, 0.00796817, 0.00789061, 0.00785013, 0.0078379, 0.00795163" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00189927, -0.00200314, -0.0020693, -0.00210754, -0.00215082, -0.00218463, -0.00220997" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0023747, 0.00243779, 0.00250895, 0.00254617, 0.00254643, 0.00247868, 0.00233098" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00329541;
      rise_capacitance : 0.00329541;
      rise_capacitance_range (0.0026143, 0.00329541);
      fall_capacitance : 0.00327726;
      fall_capacitance_range (0.00259291, 0.00327726);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0707302, 0.256262, 0.371089, 0.441947", \
            "0.0102364, 0.213951, 0.306107, 0.35662", \
            "0.00252441, 0.251553, 0.331271, 0.354942", \
            "0.0242578, 0.354042, 0.422694, 0.414725" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0651926, -0.179666, -0.208517, -0.118257", \
            "-0.174018, -0.273003, -0.300652, -0.202801", \
            "-0.231741, -0.318836, -0.352496, -0.258875", \
            "-0.297158, -0.378963, -0.409548, -0.321159" \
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
            "0.222007, 0.322975, 0.438238, 0.571575", \
            "0.399925, 0.499673, 0.600697, 0.720115", \
            "0.547293, 0.640097, 0.735315, 0.843366", \
            "0.711057, 0.794877, 0.882804, 0.972327" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.134413, 0.280618, 0.38977, 0.482124", \
            "0.29156, 0.407915, 0.51038, 0.606684", \
            "0.417538, 0.495226, 0.597349, 0.702805", \
            "0.553381, 0.597232, 0.688648, 0.797839" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00012121, -1.80256e-05, -5.87529e-05, -0.000115022, -0.000134627, -0.000136655, -0.000150779" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00155121, 0.00161401, 0.0016199, 0.00162503, 0.00161861, 0.00159523, 0.00158875" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0014302, -0.00151283, -0.00151577, -0.0015266, -0.00153833, -0.00155109, -0.00155993" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00212965, 0.0021349, 0.00211375, 0.00211505, 0.00213283, 0.00214887, 0.00215874" \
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
