/* DITAP library ditap_fast_1p32V_m40C, written by char/liberty.tcl from ngspice runs of char/char.tcl
   (models cornerMOSlv.lib mos_ff, 1.32 V, -40 C, .option reltol=1e-4
   trtol=1 method=gear, largest time step 50 ps, one thread). Units, thresholds, operating
   conditions and table templates (names and index values) as in the kit's sg13g2_stdcell_fast_1p32V_m40C.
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
    cell_leakage_power : 77.3043;
    leakage_power () {
      value : 176.363;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 239.994;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : -506.697;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 27.5636;
      when : "CLK&D&!Q_N";
    }
    leakage_power () {
      value : 224.968;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 196.183;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 60.4952;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 199.564;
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
            "0.0257647, 0.122075, 0.187965, 0.295965, 0.476171, 0.776682, 1.27772", \
            "0.043858, 0.151237, 0.217693, 0.32775, 0.510724, 0.816196, 1.32537", \
            "0.0481316, 0.178964, 0.24605, 0.356177, 0.540335, 0.84706, 1.35866", \
            "0.0426862, 0.22975, 0.301335, 0.411944, 0.596967, 0.905179, 1.41903", \
            "0.00864973, 0.289357, 0.392311, 0.522238, 0.70842, 1.01772, 1.5334", \
            "-0.0950705, 0.333299, 0.486458, 0.677437, 0.919241, 1.23904, 1.75647", \
            "-0.37175, 0.298865, 0.532641, 0.820001, 1.17918, 1.62779, 2.19658" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185174, 0.154335, 0.248994, 0.40384, 0.662225, 1.09405, 1.81423", \
            "0.0354252, 0.15676, 0.252958, 0.410083, 0.673005, 1.11161, 1.84338", \
            "0.049665, 0.163954, 0.25501, 0.412022, 0.675996, 1.1167, 1.85184", \
            "0.0788177, 0.198831, 0.275576, 0.418896, 0.678774, 1.12128, 1.85993", \
            "0.147154, 0.28593, 0.35445, 0.471386, 0.699874, 1.12504, 1.86643", \
            "0.177767, 0.475953, 0.547809, 0.660674, 0.838425, 1.19377, 1.87774", \
            "0.291808, 0.630357, 1.23654, 1.14736, 1.28527, 1.55126, 2.08732" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0683009, 0.119387, 0.150759, 0.201781, 0.287057, 0.428429, 0.663959", \
            "0.0930871, 0.145212, 0.176841, 0.228155, 0.313751, 0.455307, 0.690784", \
            "0.105108, 0.159883, 0.191704, 0.243273, 0.329006, 0.470545, 0.706194", \
            "0.11435, 0.172706, 0.205462, 0.257483, 0.342958, 0.485119, 0.720653", \
            "0.110664, 0.176408, 0.20943, 0.261658, 0.347952, 0.489985, 0.725853", \
            "0.0559909, 0.140018, 0.175483, 0.228625, 0.315055, 0.457446, 0.692984", \
            "-0.140359, -0.0229912, 0.0200714, 0.0778984, 0.165376, 0.307099, 0.543178" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198766, 0.0785182, 0.120395, 0.190751, 0.309435, 0.507082, 0.834754", \
            "0.0224553, 0.0791598, 0.120752, 0.190916, 0.309784, 0.507168, 0.835008", \
            "0.0231083, 0.0805141, 0.121618, 0.191239, 0.309689, 0.507111, 0.834977", \
            "0.0262457, 0.0817676, 0.122754, 0.192184, 0.309827, 0.506961, 0.834651", \
            "0.038439, 0.0890947, 0.126588, 0.193655, 0.310423, 0.507418, 0.834917", \
            "0.0470014, 0.0989137, 0.134834, 0.197964, 0.312008, 0.507453, 0.835468", \
            "0.0730695, 0.129942, 0.160883, 0.216331, 0.320776, 0.510269, 0.83462" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00963542, 0.0100842, 0.0101608, 0.0103185, 0.0104019, 0.0104393, 0.0104292", \
            "0.00943454, 0.00982735, 0.00982887, 0.0100363, 0.0101058, 0.0101217, 0.0101395", \
            "0.00944053, 0.0097827, 0.00979077, 0.00997738, 0.0100024, 0.0100409, 0.0100606", \
            "0.0095174, 0.00970446, 0.00970966, 0.00989077, 0.00993522, 0.00996071, 0.00998349", \
            "0.00973312, 0.00985334, 0.00976968, 0.00981614, 0.00989199, 0.00990445, 0.00990701", \
            "0.00984833, 0.00994147, 0.0100205, 0.0100584, 0.00991524, 0.00991048, 0.00990535", \
            "0.00984649, 0.0102236, 0.0101807, 0.010124, 0.0100846, 0.0100012, 0.00995965" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144617, 0.0138033, 0.01381, 0.0138198, 0.0138627, 0.013881, 0.0139533", \
            "0.0140387, 0.013359, 0.0133633, 0.0134383, 0.013475, 0.0135525, 0.0136114", \
            "0.0138423, 0.0133, 0.0132989, 0.013366, 0.0134354, 0.0135203, 0.0135816", \
            "0.0137868, 0.0133698, 0.013359, 0.0133996, 0.0134418, 0.0134951, 0.0135534", \
            "0.0141183, 0.0137204, 0.0136928, 0.0136953, 0.0137189, 0.0137584, 0.0138188", \
            "0.0149852, 0.0143645, 0.0143415, 0.014294, 0.0142914, 0.014297, 0.0143163", \
            "0.0155286, 0.0146034, 0.0145036, 0.0144337, 0.0143882, 0.0143543, 0.0143392" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.69651;
      capacitance : 0.00776958;
      rise_capacitance : 0.00776958;
      rise_capacitance_range (0.0059062, 0.00776958);
      fall_capacitance : 0.0068328;
      fall_capacitance_range (0.00578924, 0.0068328);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0625115, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0661729, 0.8616, 2.106, 4.18" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00614859, -0.00632309, -0.00639832, -0.00656297, -0.00677029, -0.00686156, -0.00686505" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0067248, 0.00682761, 0.00684565, 0.00685951, 0.00687002, 0.00688046, 0.00689125" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00318414, 0.00309123, 0.00307348, 0.00307701, 0.00348771, 0.00348771, 0.00348771" \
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
            "-0.00236655, -0.00267585, -0.00272923, -0.00269676, -0.00226063, -0.00226063, -0.00226063" \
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
            "-0.00274854, -0.00298683, -0.00302766, -0.00301041, -0.00323387, -0.00389093, -0.0039946" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00431901, 0.004446, 0.00436736, 0.00414382, 0.00397636, 0.00398711, 0.00400525" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00364262;
      rise_capacitance : 0.00364262;
      rise_capacitance_range (0.00290424, 0.00364262);
      fall_capacitance : 0.00362806;
      fall_capacitance_range (0.00288936, 0.00362806);
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0286948, -0.0395336, -0.0395336, -0.0395336", \
            "-0.0843619, -0.0903954, -0.0903954, -0.0903954", \
            "-0.157523, -0.177603, -0.177603, -0.177603", \
            "-0.240304, -0.326544, -0.326544, 4.90842" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0380081, 0.082597, 0.0742178, 0.0742178", \
            "0.0769493, 0.10902, 0.0594029, 0.0594029", \
            "0.17065, 0.209123, 0.109918, 0.109918", \
            "0.333545, 0.390993, 0.220448, 0.220448" \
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
            "0.0510969, 0.144368, 0.313027, 0.313027", \
            "0.14578, 0.216676, 0.406728, 0.406728", \
            "0.2378, 0.304288, 0.485914, 0.485914", \
            "0.369932, 0.431382, 0.590559, 0.590559" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0898601, 0.176489, 0.36604, 0.896781", \
            "0.177195, 0.251653, 0.441885, 0.99424", \
            "0.224673, 0.289135, 0.475302, 1.04561", \
            "0.264562, 0.31881, 0.500559, 1.07727" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00212784, -0.00229133, -0.00231624, -0.00232605, -0.00235218, -0.00237163, -0.00238704" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00219251, 0.00234947, 0.00238316, 0.00240427, 0.00242236, 0.00244066, 0.00245682" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00208638, -0.00228751, -0.00233069, -0.00235593, -0.00237574, -0.00239631, -0.00241328" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00731909, 0.00719709, 0.00710735, 0.00706368, 0.00701991, 0.00704713, 0.00704758" \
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
    cell_leakage_power : 165.441;
    leakage_power () {
      value : 236.185;
      when : "!CLK&!D&Q_N";
    }
    leakage_power () {
      value : 230.955;
      when : "!CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 193.948;
      when : "!CLK&D&Q_N";
    }
    leakage_power () {
      value : 256.822;
      when : "!CLK&D&!Q_N";
    }
    leakage_power () {
      value : 143.38;
      when : "CLK&!D&Q_N";
    }
    leakage_power () {
      value : 137.031;
      when : "CLK&!D&!Q_N";
    }
    leakage_power () {
      value : 61.115;
      when : "CLK&D&Q_N";
    }
    leakage_power () {
      value : 64.0905;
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
            "0.0583706, 0.111346, 0.145469, 0.201828, 0.295795, 0.451591, 0.711066", \
            "0.0858366, 0.139591, 0.173921, 0.230461, 0.324753, 0.48055, 0.740185", \
            "0.101279, 0.157183, 0.191501, 0.247822, 0.342268, 0.498322, 0.758017", \
            "0.117671, 0.176999, 0.211654, 0.268112, 0.362318, 0.518576, 0.778366", \
            "0.126603, 0.192901, 0.227767, 0.284407, 0.379298, 0.534867, 0.794832", \
            "0.0959163, 0.180723, 0.217425, 0.274201, 0.36843, 0.524385, 0.784625", \
            "-0.0536572, 0.0650569, 0.109038, 0.169005, 0.263133, 0.418708, 0.677971" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183158, 0.0867089, 0.136435, 0.218879, 0.356362, 0.583008, 0.962965", \
            "0.0206813, 0.0873543, 0.136644, 0.219047, 0.356483, 0.583564, 0.963112", \
            "0.021971, 0.0880629, 0.136912, 0.21901, 0.356365, 0.583507, 0.963055", \
            "0.0258856, 0.088676, 0.136828, 0.219028, 0.356245, 0.583582, 0.963004", \
            "0.0381085, 0.0948922, 0.139754, 0.219556, 0.355814, 0.583275, 0.962793", \
            "0.0473971, 0.104605, 0.146428, 0.221415, 0.356666, 0.583229, 0.962759", \
            "0.0743389, 0.135791, 0.171054, 0.236766, 0.362254, 0.583616, 0.962555" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232566, 0.103751, 0.158491, 0.24858, 0.398673, 0.648797, 1.0656", \
            "0.0438837, 0.13546, 0.190937, 0.282422, 0.435458, 0.690591, 1.11612", \
            "0.0514571, 0.165761, 0.221337, 0.31333, 0.466813, 0.724072, 1.15296", \
            "0.0530235, 0.219388, 0.281751, 0.373863, 0.528327, 0.786975, 1.21823", \
            "0.0338227, 0.286969, 0.377905, 0.493215, 0.6511, 0.910875, 1.34414", \
            "-0.0427334, 0.352884, 0.490564, 0.660999, 0.875898, 1.15233, 1.58716", \
            "-0.266202, 0.368276, 0.58187, 0.841764, 1.16363, 1.56342, 2.06598" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145309, 0.122905, 0.198444, 0.323362, 0.53226, 0.878383, 1.45658", \
            "0.029245, 0.125577, 0.202641, 0.330274, 0.543394, 0.897071, 1.48742", \
            "0.0429539, 0.134798, 0.205962, 0.332514, 0.546988, 0.903443, 1.49816", \
            "0.0683733, 0.169498, 0.229234, 0.341902, 0.549918, 0.908264, 1.50639", \
            "0.132555, 0.251033, 0.307495, 0.397559, 0.575625, 0.913342, 1.51306", \
            "0.160809, 0.42804, 0.484415, 0.575475, 0.714936, 0.990363, 1.53097", \
            "0.269371, 0.571261, 1.18593, 1.04223, 1.13862, 1.34725, 1.75128" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00378548, 0.00408944, 0.00409185, 0.00410627, 0.00430818, 0.00442912, 0.00449378", \
            "0.00296096, 0.0031343, 0.00321261, 0.00327125, 0.00352508, 0.00374073, 0.00385342", \
            "0.00286379, 0.00293713, 0.00302169, 0.00311253, 0.00339179, 0.00365199, 0.00379443", \
            "0.00294625, 0.0030373, 0.00301043, 0.00301779, 0.00334988, 0.00369706, 0.00388583", \
            "0.00351633, 0.00338025, 0.00344299, 0.00353648, 0.0037103, 0.00398253, 0.00423225", \
            "0.00451932, 0.00406717, 0.00402329, 0.00396347, 0.00425964, 0.00457669, 0.0047165", \
            "0.00505643, 0.0042274, 0.00408888, 0.00394351, 0.00410428, 0.00436023, 0.00454479" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.00180507, -0.00186957, -0.00188269, -0.0018885, -0.00187713, -0.00189659, -0.00189385", \
            "-0.00205207, -0.00216447, -0.00218733, -0.00219036, -0.00219724, -0.00219012, -0.00220062", \
            "-0.00207096, -0.00224996, -0.00226398, -0.00228479, -0.00228492, -0.00229306, -0.00229391", \
            "-0.00195256, -0.00229601, -0.0023257, -0.00235341, -0.00235979, -0.00236231, -0.00236527", \
            "-0.00170735, -0.00228005, -0.00233488, -0.0023745, -0.00239915, -0.00241274, -0.00242007", \
            "-0.00162777, -0.00216314, -0.00227247, -0.0023487, -0.00240211, -0.00243488, -0.00245496", \
            "-0.00165395, -0.00192395, -0.00208977, -0.00223536, -0.00234029, -0.00241145, -0.00245679" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      max_transition : 0.74058;
      capacitance : 0.00778161;
      rise_capacitance : 0.00664666;
      rise_capacitance_range (0.0058945, 0.00664666);
      fall_capacitance : 0.00778161;
      fall_capacitance_range (0.0057982, 0.00778161);
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.061291, 0.8616, 2.106, 4.18" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0698342, 0.8616, 2.106, 4.18" \
          );
        }
      }
      internal_power () {
        when : "!D&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00600415, -0.00618039, -0.0063119, -0.00652291, -0.00664707, -0.00668284, -0.00670422" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00806843, 0.00811738, 0.00808702, 0.00795135, 0.00752943, 0.00676007, 0.00671592" \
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
            "0.0116297, 0.0115087, 0.0115761, 0.0115198, 0.0119225, 0.0119225, 0.0119225" \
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
            "0.0126028, 0.0125276, 0.0124652, 0.012333, 0.0125153, 0.0125153, 0.0125153" \
          );
        }
      }
      internal_power () {
        when : "D&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0031175, -0.00335037, -0.00343622, -0.00349797, -0.00353901, -0.00357309, -0.00360178" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00382743, 0.00405026, 0.00403814, 0.00390434, 0.00365142, 0.00358186, 0.0036129" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 2.5074;
      capacitance : 0.00361937;
      rise_capacitance : 0.00361937;
      rise_capacitance_range (0.00289945, 0.00361937);
      fall_capacitance : 0.00361629;
      fall_capacitance_range (0.00290951, 0.00361629);
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0309602, 0.097775, 0.118647, 0.118647", \
            "0.0349449, 0.0990261, 0.0872859, 0.0872859", \
            "0.0787617, 0.162449, 0.112192, 0.112192", \
            "0.159192, 0.287874, 0.176965, 0.176965" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0314636, -0.0278853, -0.0278853, -0.0278853", \
            "-0.0723606, -0.0699542, -0.0699542, -0.0699542", \
            "-0.121172, -0.133354, -0.133354, -0.133354", \
            "-0.157676, -0.243189, -0.243189, 4.8452" \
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
            "0.0946426, 0.157781, 0.293337, 0.692106", \
            "0.19555, 0.246202, 0.377633, 0.789721", \
            "0.265568, 0.306713, 0.431334, 0.855501", \
            "0.341125, 0.372948, 0.488424, 0.919222" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0588999, 0.13625, 0.262034, 0.673912", \
            "0.138368, 0.196235, 0.344901, 0.82839", \
            "0.203973, 0.258827, 0.406318, 0.406318", \
            "0.285787, 0.342012, 0.481346, 0.481346" \
          );
        }
      }
      internal_power () {
        when : "Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000439871, -0.000627889, -0.000676656, -0.000687344, -0.00070714, -0.00072358, -0.000733803" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00262442, 0.00266679, 0.00264871, 0.00261497, 0.00260556, 0.00261332, 0.00262248" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00243586, -0.00253356, -0.00255653, -0.00256233, -0.00257662, -0.00258634, -0.00259532" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00349576, 0.00344013, 0.00345396, 0.00344402, 0.00344855, 0.00347359, 0.00348732" \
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
