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
     ramp to 1 ns after it). A D change in the other phase draws more (its first stage
     switches at the D change instead of at the next clock edge); those energies are in
     the results file of char/char.tcl, not here.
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
     slew. The
     limit: the greatest clock slew (10-step bisection of log(slew) between the least index
     and 20 ns) at which the history sequence (D moving in either clock phase, least load
     index) captures every value right at VDD/2 with no other output crossing of VDD/2.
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
            "-0.000209633, -0.000331669, -0.000344276, -0.000388944, -0.000385501, -0.000370634, -0.000363656" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00154934, 0.00160448, 0.00161183, 0.00161539, 0.00160993, 0.00159523, 0.00158875" \
          );
        }
      }
      internal_power () {
        when : "!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0014302, -0.0015154, -0.00151577, -0.0015266, -0.00153833, -0.00155109, -0.00155993" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00206701, 0.00208515, 0.00205764, 0.00206814, 0.00207357, 0.00208354, 0.00208613" \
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
