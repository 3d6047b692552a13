/*
  ebcml 0.1.0 (ErrorBoundCML characterizer), corner ss_1p08V_125C: mos_ss / hbt_wcs / res_wcs, 125 C, VDD = 1.08 V, VCC = 2.25 V.
  Every table value is an ngspice measurement (cached by deck hash); nothing comes from a formula or a shipped library.
  Differential pins: the netlist pair X_P/X_N is the Liberty pin X; its logic value is the sign of v(X_P) - v(X_N). An inverter is the buffer netlist with Z_P/Z_N read the other way round.
  Bias ports VBN (tail), VBS (follower tails), VBP (cml_latch_p loads, VCC - 1.2 V) are set by a bias generator holding Iss (rppd-load SCL and npn13G2 cells) or the swing (PMOS-load SCL cells, whose triode loads move with the corner) and are not Liberty pins. SCL cells sit on VDD, npn13G2 CML cells on VCC.
  Input levels: an upper-level pin swings each side between the supply and supply - Vswing/2; lower-level pins (S of scl_mux2, B of scl_xor2/scl_and2, CK of scl_dlatch/scl_dff) sit 0.3 V lower (cells/cells.yaml level_shift_v); Vswing = the cell's swing measured at this corner.
  Thresholds: delays between the differential zero crossings of input and output (50 %); transitions between 20 % and 80 % of the output's measured differential swing.
  Delay edges: each output edge of a delay arc is measured from the DC operating point of the level before it (npn13G2's self-heating, kit rth x cth ~ 5 ns, would otherwise give an edge the thermal memory of the one before). A delay below zero is written only with its measured reason as a comment in its cell: cml_latch_r CK->Q.
  Units: time 1ps, capacitance 1fF, voltage 1V, current 1uA, resistance 1kohm, power 1nW. Capacitance and load are per side of a pair (a load index C means C on each of X_P and X_N). area = sum of drawn device areas in um^2 (not a layout); cell_leakage_power = static power Vsup x tail currents.
  Delay grid: index_1 = input transition (20-80 %) {5, 20, 60, 150, 300} ps, index_2 = load per output side {0, 10, 30, 60, 120} fF.
  Constraint grid: index_1 = related (clock) transition {10, 60, 200} ps, index_2 = constrained (data) transition {10, 60, 200} ps, load 30 fF per output side.
  Combinational arcs: an input with one sense in every state of the others is one unate arc (each sensitising state simulated, the worst kept). MUX select S and both XOR2 inputs change sense with the other inputs: one unate arc per state with a `when` condition; no arc is non_unate.
  Sequential: latches (transparent at CK = 1): CK->Q rising_edge (the opening edge), D->Q combinational (transparent), setup_falling/hold_falling on D; flip-flops: rising_edge CK->Q, setup_rising/hold_rising.
  Constraints: bisection on the data offset inside one ngspice session, two criteria: pass-fail (the output reaches 90 % of its new level by the end of the window) and 10 % pushout (the output also crosses 50 % within 1.1 x the reference clock-to-Q; a latch's setup counts from the data edge, i.e. D->Q). A latch's hold has no output transition: pass-fail = the held level survives (within 10 % at the end), 10 % criterion = the data edge adds at most 10 % of the swing to the disturbance of the held output (over what the closing edge alone leaves). This library carries the 10 % values; reports/liberty.md shows both side by side.
  Bisection resolution: requested 0.5 ps; measured widest final bracket 0.4354 ps; halving the time step on scl_dlatch_r (8 values at the grid's middle) moved them by at most 0.3785 ps; halving the time step on cml_latch_r (8 values at the grid's middle) moved them by at most 0 ps. Constraint values are accurate to +-2 ps absolute (> bracket + step change); values within 2 ps of zero are zero within that bound.
  Time step: largest step 20 ps (npn13G2 cells 4 ps); setup/hold runs 0.5 of the faster transition within that. Settle time after each event: 1 ns + 15 kOhm x load, scaled by R_D / 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm; a point whose output still moves by 1 % of its swing is an error. 2 points that hit "timestep too small" (a run ending a whole number of steps after its last breakpoint) ran again at 1/sqrt(2) x the step.
  Pin capacitance: charge into the pin's P side over the input ramp / its voltage step, median over the grid. Book eq. (6.13) predicts 2/3 W_n L_n C_OX per gate with C_OX = 11.84 fF/um^2 measured (Cgg/(W L) of a 10x10 um sg13_lv_nmos in strong inversion, decks/gate_cox.sp).
  Cells (Iss, Vswing measured by Sizer::library_bias at this corner; pin capacitance measured / eq. 6.13):
    scl_buf_r: Iss = 200 uA, Vswing = 0.6547 V; A=27.06 fF (6.13: 24.81 fF)
    scl_inv_r: Iss = 200 uA, Vswing = 0.6547 V; A=27.06 fF (6.13: 24.81 fF)
    scl_and2_r: Iss = 200 uA, Vswing = 0.6523 V; A=25.61 fF (6.13: 23.17 fF) B=25.74 fF (6.13: 23.17 fF)
    scl_dlatch_r: Iss = 200 uA, Vswing = 0.6553 V; D=23.8 fF (6.13: 22.8 fF) CK=24.93 fF (6.13: 22.8 fF)
    scl_dff_r: Iss = 200 uA, Vswing = 0.6553 V; D=24.04 fF (6.13: 22.8 fF) CK=51.28 fF (6.13: 45.61 fF)
    cml_latch_r: Iss = 999.9 uA, Vswing = 0.519 V; D=8.284 fF CK=2.48 fF
  Clock-to-Q vs the book's latch extension (eq. 6.14 on our scl_mux2 fit): worst |error| 36.4 % (reports/liberty.md).
*/
library (ebcml_ss_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    voltage : 1.08;
    temperature : 125;
  }
  default_operating_conditions : ss_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VCC, 2.25);
  voltage_map (VSS, 0);
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 20, 60, 150, 300");
    index_2 ("0, 10, 30, 60, 120");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("10, 60, 200");
    index_2 ("10, 60, 200");
  }
  cell (scl_buf_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5181 V */
    /* Vswing = 0.6547 V measured (differential, eq. 2.43) */
    /* variant = scl scl_buf, rppd load */
    area : 12.4332;
    cell_leakage_power : 216003;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 27.0621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("26.3577, 38.6491, 62.405, 97.3034, 166.072", \
                  "24.4549, 34.6407, 57.1762, 91.9296, 160.886", \
                  "26.4384, 36.9116, 55.3039, 86.0196, 154.277", \
                  "27.2202, 39.2837, 61.0977, 91.5265, 151.766", \
                  "27.6293, 40.8155, 65.4846, 99.1437, 161.376");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("26.3577, 38.6491, 62.405, 97.3034, 166.072", \
                  "24.4549, 34.6407, 57.1762, 91.9296, 160.886", \
                  "26.4384, 36.9116, 55.3039, 86.0196, 154.277", \
                  "27.2202, 39.2837, 61.0977, 91.5265, 151.766", \
                  "27.6293, 40.8155, 65.4846, 99.1437, 161.376");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("34.0097, 57.8979, 104.416, 173.123, 309.602", \
                  "27.4838, 52.3337, 101.263, 171.661, 309.31", \
                  "45.2048, 55.983, 98.5932, 167.266, 306.036", \
                  "90.3729, 99.3679, 123.386, 177.969, 307.75", \
                  "169.812, 175.551, 193.007, 229.79, 332.896");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("34.0097, 57.8979, 104.416, 173.123, 309.602", \
                  "27.4838, 52.3337, 101.263, 171.661, 309.31", \
                  "45.2048, 55.983, 98.5932, 167.266, 306.036", \
                  "90.3729, 99.3679, 123.386, 177.969, 307.75", \
                  "169.812, 175.551, 193.007, 229.79, 332.896");
        }
      }
    }
  }
  cell (scl_inv_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5181 V */
    /* Vswing = 0.6547 V measured (differential, eq. 2.43) */
    /* variant = scl scl_inv, rppd load, outputs swapped (inverter) */
    area : 12.4332;
    cell_leakage_power : 216003;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 27.0621;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("26.3577, 38.6491, 62.405, 97.3034, 166.072", \
                  "24.4549, 34.6407, 57.1762, 91.9296, 160.886", \
                  "26.4384, 36.9116, 55.3039, 86.0196, 154.277", \
                  "27.2202, 39.2837, 61.0977, 91.5265, 151.766", \
                  "27.6293, 40.8155, 65.4846, 99.1437, 161.376");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("26.3577, 38.6491, 62.405, 97.3034, 166.072", \
                  "24.4549, 34.6407, 57.1762, 91.9296, 160.886", \
                  "26.4384, 36.9116, 55.3039, 86.0196, 154.277", \
                  "27.2202, 39.2837, 61.0977, 91.5265, 151.766", \
                  "27.6293, 40.8155, 65.4846, 99.1437, 161.376");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("34.0097, 57.8979, 104.416, 173.123, 309.602", \
                  "27.4838, 52.3337, 101.263, 171.661, 309.31", \
                  "45.2048, 55.983, 98.5932, 167.266, 306.036", \
                  "90.3729, 99.3679, 123.386, 177.969, 307.75", \
                  "169.812, 175.551, 193.007, 229.79, 332.896");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("34.0097, 57.8979, 104.416, 173.123, 309.602", \
                  "27.4838, 52.3337, 101.263, 171.661, 309.31", \
                  "45.2048, 55.983, 98.5932, 167.266, 306.036", \
                  "90.3729, 99.3679, 123.386, 177.969, 307.75", \
                  "169.812, 175.551, 193.007, 229.79, 332.896");
        }
      }
    }
  }
  cell (scl_and2_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5445 V */
    /* Vswing = 0.6523 V measured (differential, eq. 2.43) */
    /* variant = scl scl_and2, rppd load */
    area : 17.9036;
    cell_leakage_power : 216001;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 25.6071;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 25.7356;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Z) {
      direction : output;
      function : "A&B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("31.5418, 44.2118, 68.4129, 103.894, 173.721", \
                  "27.7246, 38.949, 62.3546, 97.8179, 168.011", \
                  "30.5678, 40.6656, 58.3009, 89.9685, 159.69", \
                  "32.6924, 44.4261, 65.7343, 95.4653, 155.254", \
                  "34.7275, 47.5511, 71.692, 104.79, 166.122");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("31.1214, 43.5754, 67.471, 102.607, 171.819", \
                  "29.0566, 39.6416, 62.1308, 96.838, 166.187", \
                  "32.0429, 41.8712, 59.2278, 89.8988, 158.162", \
                  "34.115, 45.3346, 66.0477, 95.403, 154.393", \
                  "35.0186, 47.7755, 71.5654, 104.198, 164.896");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("50.6016, 73.7287, 120.111, 189.243, 326.819", \
                  "40.6388, 66.574, 115.935, 187.105, 326.191", \
                  "46.0835, 61.9108, 108.802, 179.953, 321.637", \
                  "94.2019, 103.029, 126.322, 186.078, 320.153", \
                  "173.524, 179.465, 196.901, 233.336, 340.977");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("45.9456, 70.4676, 118.172, 188.186, 326.546", \
                  "39.779, 65.0131, 114.526, 186.166, 325.9", \
                  "52.2161, 66.7503, 110.09, 180.111, 321.581", \
                  "97.1263, 106.809, 130.253, 187.877, 320.826", \
                  "173.375, 180.204, 198.653, 235.687, 342.327");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("75.3581, 88.2738, 111.763, 145.837, 214.572", \
                  "72.1445, 84.8032, 108.032, 141.897, 210.503", \
                  "73.4383, 84.6559, 106.408, 139.343, 207.233", \
                  "85.9594, 97.0733, 117.647, 146.59, 210.731", \
                  "95.9319, 108.77, 132.464, 165.745, 229.69");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("45.5612, 58.7937, 83.6168, 119.196, 188.176", \
                  "41.0656, 53.9199, 78.7435, 114.474, 183.668", \
                  "40.448, 50.992, 72.6096, 108.134, 177.579", \
                  "39.2019, 51.8479, 75.1439, 107.526, 172.195", \
                  "31.6628, 45.8621, 72.3776, 108.706, 175.216");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("83.8306, 99.4179, 134.952, 195.957, 328.067", \
                  "83.3303, 99.2236, 134.899, 195.907, 328.027", \
                  "87.6044, 101.361, 133.771, 194.867, 327.536", \
                  "110.945, 118.791, 145.717, 200.312, 327.18", \
                  "164.896, 173.542, 195.056, 234.388, 347.898");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("68.5652, 91.965, 138.037, 206.352, 342.397", \
                  "66.1573, 90.7532, 137.882, 206.714, 342.875", \
                  "68.0775, 90.7004, 136.452, 205.259, 343.737", \
                  "110.557, 122.007, 154.307, 216.345, 346.344", \
                  "191.826, 200.366, 222.258, 262.169, 375.024");
        }
      }
    }
  }
  cell (scl_dlatch_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5449 V */
    /* Vswing = 0.6553 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* variant = scl scl_dlatch, rppd load */
    area : 23.4882;
    cell_leakage_power : 216001;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ,IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 23.7963;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("76.6278, 62.2332, 61.8893", \
                  "86.9055, 70.764, 67.1389", \
                  "98.3881, 72.4286, 61.3889");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("76.6278, 62.2332, 61.8893", \
                  "86.9055, 70.764, 67.1389", \
                  "98.3881, 72.4286, 61.3889");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("10.0261, 22.8311, 44.0366", \
                  "5.15541, 18.1641, 35.8074", \
                  "15.869, 31.3315, 38.7491");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("10.0261, 22.8311, 44.0366", \
                  "5.15541, 18.1641, 35.8074", \
                  "15.869, 31.3315, 38.7491");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 24.931;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("85.096, 96.7444, 119.977, 154.711, 223.797", \
                  "79.4565, 91.0225, 114.22, 148.976, 218.228", \
                  "73.6773, 84.3008, 106.65, 141.073, 210.213", \
                  "80.5949, 90.3312, 109.771, 138.709, 204.593", \
                  "87.9501, 98.741, 119.644, 150.031, 210.325");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("85.096, 96.7444, 119.977, 154.711, 223.797", \
                  "79.4565, 91.0225, 114.22, 148.976, 218.228", \
                  "73.6773, 84.3008, 106.65, 141.073, 210.213", \
                  "80.5949, 90.3312, 109.771, 138.709, 204.593", \
                  "87.9501, 98.741, 119.644, 150.031, 210.325");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("152.374, 175.569, 221.782, 290.851, 428.621", \
                  "149.571, 173.296, 220.251, 289.988, 428.342", \
                  "143.26, 166.851, 213.933, 284.539, 426.336", \
                  "154.158, 175.013, 218.537, 285.422, 421.966", \
                  "214.123, 226.929, 254.77, 310.22, 435.408");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("152.374, 175.569, 221.782, 290.851, 428.621", \
                  "149.571, 173.296, 220.251, 289.988, 428.342", \
                  "143.26, 166.851, 213.933, 284.539, 426.336", \
                  "154.158, 175.013, 218.537, 285.422, 421.966", \
                  "214.123, 226.929, 254.77, 310.22, 435.408");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("129.305, 141.24, 164.973, 200.313, 270.342", \
                  "125.299, 137.217, 160.901, 196.173, 266.183", \
                  "121.378, 133.149, 156.631, 191.729, 261.556", \
                  "124.103, 134.86, 156.476, 190.321, 259.479", \
                  "125.547, 138.545, 163.145, 197.982, 264.072");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("129.305, 141.24, 164.973, 200.313, 270.342", \
                  "125.299, 137.217, 160.901, 196.173, 266.183", \
                  "121.378, 133.149, 156.631, 191.729, 261.556", \
                  "124.103, 134.86, 156.476, 190.321, 259.479", \
                  "125.547, 138.545, 163.145, 197.982, 264.072");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("157.954, 179.671, 223.677, 290.672, 426.357", \
                  "157.759, 179.523, 223.578, 290.598, 426.309", \
                  "156.243, 178.219, 222.601, 289.942, 425.976", \
                  "159.596, 180.132, 222.523, 288.181, 423.32", \
                  "194.079, 209.712, 243.814, 303.97, 432.248");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("157.954, 179.671, 223.677, 290.672, 426.357", \
                  "157.759, 179.523, 223.578, 290.598, 426.309", \
                  "156.243, 178.219, 222.601, 289.942, 425.976", \
                  "159.596, 180.132, 222.523, 288.181, 423.32", \
                  "194.079, 209.712, 243.814, 303.97, 432.248");
        }
      }
    }
  }
  cell (scl_dff_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5449 V */
    /* Vswing = 0.6553 V measured (differential, eq. 2.43) */
    /* variant = scl scl_dff, rppd load */
    area : 46.9764;
    cell_leakage_power : 432002;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 24.0392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("172.233, 160.923, 159.484", \
                  "190.382, 178.234, 177.815", \
                  "200.745, 188.803, 185.909");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("172.233, 160.923, 159.484", \
                  "190.382, 178.234, 177.815", \
                  "200.745, 188.803, 185.909");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-9.66803, 0.368242, 8.33122", \
                  "-14.7297, -0.37842, 8.13806", \
                  "-0.79345, 15.4623, 20.8984");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-9.66803, 0.368242, 8.33122", \
                  "-14.7297, -0.37842, 8.13806", \
                  "-0.79345, 15.4623, 20.8984");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 51.2786;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("132.067, 144.236, 168.024, 202.981, 272.076", \
                  "128.34, 140.479, 164.18, 199.016, 268.028", \
                  "125.444, 137.376, 160.74, 195.214, 263.774", \
                  "129.155, 140.296, 162.256, 195.443, 262.754", \
                  "131.053, 144.251, 168.945, 203.556, 268.793");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("132.067, 144.236, 168.024, 202.981, 272.076", \
                  "128.34, 140.479, 164.18, 199.016, 268.028", \
                  "125.444, 137.376, 160.74, 195.214, 263.774", \
                  "129.155, 140.296, 162.256, 195.443, 262.754", \
                  "131.053, 144.251, 168.945, 203.556, 268.793");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("160.113, 180.738, 223.048, 288.591, 423.484", \
                  "159.96, 180.599, 222.897, 288.405, 423.29", \
                  "159.521, 180.13, 222.357, 287.797, 422.68", \
                  "167.232, 185.78, 225.046, 287.842, 420.745", \
                  "203.83, 218.022, 249.843, 305.966, 430.924");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("160.113, 180.738, 223.048, 288.591, 423.484", \
                  "159.96, 180.599, 222.897, 288.405, 423.29", \
                  "159.521, 180.13, 222.357, 287.797, 422.68", \
                  "167.232, 185.78, 225.046, 287.842, 420.745", \
                  "203.83, 218.022, 249.843, 305.966, 430.924");
        }
      }
    }
  }
  cell (cml_latch_r) {
    /* Iss = 999.9 uA measured (target 1000 uA), VBN = 0.8181 V */
    /* Vswing = 0.519 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* negative delay CK->Q = 14 of 50 cell_rise/cell_fall values below 0, down to -46.83 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 48.6 mV short of its zero (of +-260 mV: 40.6 % into its ramp); the latch's static clock threshold is -68.7 mV (36.8 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention) */
    /* variant = cml cml_latch, rppd load */
    area : 5.0234;
    cell_leakage_power : 2.24974e+06;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    latch (IQ,IQN) {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 8.28353;
      related_power_pin : VCC;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("6.80343, 8.10136, 11.505", \
                  "12.152, 7.18996, 11.8002", \
                  "38.4825, -9.35877, 8.27222");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("6.80343, 8.10136, 11.505", \
                  "12.152, 7.18996, 11.8002", \
                  "38.4825, -9.35877, 8.27222");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("3.22268, 13.9932, 58.3187", \
                  "15.098, 14.38, 49.6421", \
                  "67.0468, 60.6284, 56.5998");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("3.22268, 13.9932, 58.3187", \
                  "15.098, 14.38, 49.6421", \
                  "67.0468, 60.6284, 56.5998");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 2.47992;
      related_power_pin : VCC;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VCC;
      related_ground_pin : VSS;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.22259, 5.74477, 9.34867, 14.8842, 25.8128", \
                  "5.50122, 7.46682, 10.9893, 16.0526, 26.6214", \
                  "6.61816, 9.05917, 13.5585, 19.5994, 30.3958", \
                  "8.23359, 10.8331, 15.9141, 23.1502, 36.3031", \
                  "10.7901, 13.4179, 18.6405, 26.3456, 41.0997");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.22259, 5.74477, 9.34867, 14.8842, 25.8128", \
                  "5.50122, 7.46682, 10.9893, 16.0526, 26.6214", \
                  "6.61816, 9.05917, 13.5585, 19.5994, 30.3958", \
                  "8.23359, 10.8331, 15.9141, 23.1502, 36.3031", \
                  "10.7901, 13.4179, 18.6405, 26.3456, 41.0997");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.99158, 9.55227, 16.7678, 27.8786, 49.9347", \
                  "11.7586, 13.6269, 18.8776, 28.8068, 49.9848", \
                  "30.1518, 31.2276, 34.242, 40.3262, 56.5011", \
                  "73.4347, 73.952, 75.5464, 79.2169, 89.3335", \
                  "146.042, 146.31, 147.202, 149.348, 155.949");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.99158, 9.55227, 16.7678, 27.8786, 49.9347", \
                  "11.7586, 13.6269, 18.8776, 28.8068, 49.9848", \
                  "30.1518, 31.2276, 34.242, 40.3262, 56.5011", \
                  "73.4347, 73.952, 75.5464, 79.2169, 89.3335", \
                  "146.042, 146.31, 147.202, 149.348, 155.949");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("7.11858, 8.71558, 12.271, 17.8096, 28.8003", \
                  "6.92397, 9.09782, 12.8863, 18.1567, 29.0831", \
                  "1.52558, 5.1912, 11.1212, 18.338, 30.3732", \
                  "-15.0576, -9.50417, -0.532815, 10.3167, 27.6469", \
                  "-46.8319, -39.2174, -26.8526, -11.8654, 12.0785");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("7.11858, 8.71558, 12.271, 17.8096, 28.8003", \
                  "6.92397, 9.09782, 12.8863, 18.1567, 29.0831", \
                  "1.52558, 5.1912, 11.1212, 18.338, 30.3732", \
                  "-15.0576, -9.50417, -0.532815, 10.3167, 27.6469", \
                  "-46.8319, -39.2174, -26.8526, -11.8654, 12.0785");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.90929, 9.41529, 16.6044, 27.5718, 49.485", \
                  "8.84593, 11.3582, 17.2069, 27.7556, 49.2888", \
                  "16.5178, 20.061, 26.3644, 35.2737, 53.7901", \
                  "28.7799, 34.0073, 42.7024, 53.8313, 73.4738", \
                  "42.9566, 50.267, 62.2301, 76.9907, 101.368");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.90929, 9.41529, 16.6044, 27.5718, 49.485", \
                  "8.84593, 11.3582, 17.2069, 27.7556, 49.2888", \
                  "16.5178, 20.061, 26.3644, 35.2737, 53.7901", \
                  "28.7799, 34.0073, 42.7024, 53.8313, 73.4738", \
                  "42.9566, 50.267, 62.2301, 76.9907, 101.368");
        }
      }
    }
  }
}
