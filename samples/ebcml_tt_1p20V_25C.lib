/*
  ebcml 0.1.0 (ErrorBoundCML characterizer), corner tt_1p20V_25C: mos_tt / hbt_typ / res_typ, 25 C, VDD = 1.2 V, VCC = 2.5 V.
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
  Bisection resolution: requested 0.5 ps; measured widest final bracket 0.4354 ps; halving the time step on scl_dlatch_r (8 values at the grid's middle) moved them by at most 0.3784 ps; halving the time step on cml_latch_r (8 values at the grid's middle) moved them by at most 0 ps. Constraint values are accurate to +-2 ps absolute (> bracket + step change); values within 2 ps of zero are zero within that bound.
  Time step: largest step 20 ps (npn13G2 cells 4 ps); setup/hold runs 0.5 of the faster transition within that. Settle time after each event: 1 ns + 15 kOhm x load, scaled by R_D / 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm; a point whose output still moves by 1 % of its swing is an error. 1 points that hit "timestep too small" (a run ending a whole number of steps after its last breakpoint) ran again at 1/sqrt(2) x the step.
  Pin capacitance: charge into the pin's P side over the input ramp / its voltage step, median over the grid. Book eq. (6.13) predicts 2/3 W_n L_n C_OX per gate with C_OX = 12.55 fF/um^2 measured (Cgg/(W L) of a 10x10 um sg13_lv_nmos in strong inversion, decks/gate_cox.sp).
  Cells (Iss, Vswing measured by Sizer::library_bias at this corner; pin capacitance measured / eq. 6.13):
    scl_buf_r: Iss = 200 uA, Vswing = 0.598 V; A=28.82 fF (6.13: 26.3 fF)
    scl_inv_r: Iss = 200 uA, Vswing = 0.598 V; A=28.82 fF (6.13: 26.3 fF)
    scl_and2_r: Iss = 200 uA, Vswing = 0.5989 V; A=27.26 fF (6.13: 24.56 fF) B=27.69 fF (6.13: 24.56 fF)
    scl_dlatch_r: Iss = 200 uA, Vswing = 0.5988 V; D=25.27 fF (6.13: 24.17 fF) CK=26.81 fF (6.13: 24.17 fF)
    scl_dff_r: Iss = 200 uA, Vswing = 0.5988 V; D=25.52 fF (6.13: 24.17 fF) CK=55.48 fF (6.13: 48.35 fF)
    cml_latch_r: Iss = 999.7 uA, Vswing = 0.5019 V; D=7.286 fF CK=2.108 fF
  Clock-to-Q vs the book's latch extension (eq. 6.14 on our scl_mux2 fit): worst |error| 30.7 % (reports/liberty.md).
*/
library (ebcml_tt_1p20V_25C) {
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VCC, 2.5);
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
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4936 V */
    /* Vswing = 0.598 V measured (differential, eq. 2.43) */
    /* variant = scl scl_buf, rppd load */
    area : 12.4332;
    cell_leakage_power : 240000;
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
      capacitance : 28.825;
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
          values ("24.456, 35.7278, 57.4058, 89.1927, 151.764", \
                  "22.9261, 31.9928, 52.3536, 83.9414, 146.681", \
                  "24.6163, 34.309, 51.8749, 78.8184, 140.718", \
                  "25.409, 36.6125, 56.8128, 84.7672, 139.518", \
                  "25.7505, 37.9553, 60.8653, 92.0707, 149.17");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("24.456, 35.7278, 57.4058, 89.1927, 151.764", \
                  "22.9261, 31.9928, 52.3536, 83.9414, 146.681", \
                  "24.6163, 34.309, 51.8749, 78.8184, 140.718", \
                  "25.409, 36.6125, 56.8128, 84.7672, 139.518", \
                  "25.7505, 37.9553, 60.8653, 92.0707, 149.17");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("30.4711, 52.1611, 94.4477, 156.936, 281.077", \
                  "24.6298, 46.5704, 91.2578, 155.444, 280.73", \
                  "43.3415, 52.1905, 89.5849, 151.752, 277.182", \
                  "86.9644, 94.8921, 117.141, 163.436, 280.384", \
                  "164.507, 169.403, 184.526, 216.945, 307.004");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("30.4711, 52.1611, 94.4477, 156.936, 281.077", \
                  "24.6298, 46.5704, 91.2578, 155.444, 280.73", \
                  "43.3415, 52.1905, 89.5849, 151.752, 277.182", \
                  "86.9644, 94.8921, 117.141, 163.436, 280.384", \
                  "164.507, 169.403, 184.526, 216.945, 307.004");
        }
      }
    }
  }
  cell (scl_inv_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4936 V */
    /* Vswing = 0.598 V measured (differential, eq. 2.43) */
    /* variant = scl scl_inv, rppd load, outputs swapped (inverter) */
    area : 12.4332;
    cell_leakage_power : 240000;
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
      capacitance : 28.825;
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
          values ("24.456, 35.7278, 57.4058, 89.1927, 151.764", \
                  "22.9261, 31.9928, 52.3536, 83.9414, 146.681", \
                  "24.6163, 34.309, 51.8749, 78.8184, 140.718", \
                  "25.409, 36.6125, 56.8128, 84.7672, 139.518", \
                  "25.7505, 37.9553, 60.8653, 92.0707, 149.17");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("24.456, 35.7278, 57.4058, 89.1927, 151.764", \
                  "22.9261, 31.9928, 52.3536, 83.9414, 146.681", \
                  "24.6163, 34.309, 51.8749, 78.8184, 140.718", \
                  "25.409, 36.6125, 56.8128, 84.7672, 139.518", \
                  "25.7505, 37.9553, 60.8653, 92.0707, 149.17");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("30.4711, 52.1611, 94.4477, 156.936, 281.077", \
                  "24.6298, 46.5704, 91.2578, 155.444, 280.73", \
                  "43.3415, 52.1905, 89.5849, 151.752, 277.182", \
                  "86.9644, 94.8921, 117.141, 163.436, 280.384", \
                  "164.507, 169.403, 184.526, 216.945, 307.004");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("30.4711, 52.1611, 94.4477, 156.936, 281.077", \
                  "24.6298, 46.5704, 91.2578, 155.444, 280.73", \
                  "43.3415, 52.1905, 89.5849, 151.752, 277.182", \
                  "86.9644, 94.8921, 117.141, 163.436, 280.384", \
                  "164.507, 169.403, 184.526, 216.945, 307.004");
        }
      }
    }
  }
  cell (scl_and2_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5091 V */
    /* Vswing = 0.5989 V measured (differential, eq. 2.43) */
    /* variant = scl scl_and2, rppd load */
    area : 17.9036;
    cell_leakage_power : 240000;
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
      capacitance : 27.2597;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 27.6863;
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
          values ("29.0439, 40.6197, 62.651, 94.8926, 158.308", \
                  "25.6086, 35.5916, 56.6998, 88.8707, 152.609", \
                  "28.2596, 37.6098, 54.1103, 81.7846, 144.856", \
                  "30.3192, 41.1791, 60.8681, 88.138, 141.965", \
                  "32.1274, 43.9981, 66.3863, 97.019, 153.209");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("28.777, 40.1898, 61.9972, 94.0261, 157.055", \
                  "26.9928, 36.4428, 56.7644, 88.3191, 151.452", \
                  "29.7492, 38.7952, 55.0696, 82.1227, 144.009", \
                  "31.7649, 42.2079, 61.3712, 88.3263, 141.744", \
                  "32.5403, 44.4016, 66.5569, 96.8343, 152.564");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("44.9573, 66.0353, 108.248, 171.139, 296.26", \
                  "35.1239, 58.7587, 103.993, 168.952, 295.606", \
                  "44.2993, 56.1106, 97.7769, 162.431, 290.593", \
                  "90.2641, 97.9634, 119.526, 169.512, 290.687", \
                  "167.107, 172.256, 187.443, 219.451, 312.676");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("41.2436, 63.4111, 106.675, 170.255, 295.976", \
                  "35.2135, 57.859, 102.935, 168.171, 295.301", \
                  "49.5434, 61.1128, 99.3673, 162.723, 290.516", \
                  "92.3359, 100.942, 122.611, 171.395, 291.264", \
                  "166.77, 172.606, 188.706, 221.349, 313.948");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("70.9238, 82.6584, 103.829, 134.405, 196.044", \
                  "67.3449, 78.8083, 99.7347, 130.117, 191.669", \
                  "68.5492, 78.4845, 97.8715, 127.369, 188.341", \
                  "79.8152, 89.8415, 108.412, 134.992, 191.929", \
                  "89.2658, 101.146, 122.878, 153.04, 210.636");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("41.931, 54.1946, 77.1434, 109.999, 173.606", \
                  "37.142, 48.9472, 71.8751, 104.88, 168.731", \
                  "36.034, 46.0272, 65.2798, 97.8897, 162.064", \
                  "33.6176, 45.1922, 66.5123, 96.3459, 155.215", \
                  "24.8032, 37.8148, 62.0468, 95.1665, 155.9");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("78.587, 92.2298, 123.504, 178.095, 297.627", \
                  "77.2968, 91.3797, 123.068, 177.88, 297.562", \
                  "78.7004, 91.2299, 120.527, 175.972, 296.808", \
                  "95.3553, 103.032, 126.939, 178.434, 295.614", \
                  "138.934, 147.434, 168.975, 207.884, 312.478");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("61.4117, 82.8478, 124.922, 187.242, 311.38", \
                  "58.6816, 81.4418, 124.723, 187.654, 311.919", \
                  "60.6729, 81.2723, 123.327, 186.114, 312.484", \
                  "100.504, 111.401, 138.706, 195.965, 315.01", \
                  "173.119, 180.916, 201.145, 239.099, 340.16");
        }
      }
    }
  }
  cell (scl_dlatch_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5092 V */
    /* Vswing = 0.5988 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* variant = scl scl_dlatch, rppd load */
    area : 23.4882;
    cell_leakage_power : 240005;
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
      capacitance : 25.2744;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("70.8987, 57.446, 59.1122", \
                  "79.5406, 64.3311, 63.0698", \
                  "83.7092, 61.4422, 55.2936");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("70.8987, 57.446, 59.1122", \
                  "79.5406, 64.3311, 63.0698", \
                  "83.7092, 61.4422, 55.2936");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("8.95188, 20.6216, 42.4497", \
                  "4.78716, 16.272, 34.9936", \
                  "17.0592, 30.1108, 38.7491");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("8.95188, 20.6216, 42.4497", \
                  "4.78716, 16.272, 34.9936", \
                  "17.0592, 30.1108, 38.7491");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 26.8057;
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
          values ("79.7568, 90.3372, 111.436, 142.987, 205.721", \
                  "74.1941, 84.6958, 105.758, 137.323, 200.217", \
                  "69.1468, 78.6701, 98.8344, 130.034, 192.799", \
                  "76.2265, 85.1469, 102.918, 129.505, 188.14", \
                  "83.4321, 93.3837, 112.587, 140.4, 195.252");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("79.7568, 90.3372, 111.436, 142.987, 205.721", \
                  "74.1941, 84.6958, 105.758, 137.323, 200.217", \
                  "69.1468, 78.6701, 98.8344, 130.034, 192.799", \
                  "76.2265, 85.1469, 102.918, 129.505, 188.14", \
                  "83.4321, 93.3837, 112.587, 140.4, 195.252");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("141.469, 162.505, 204.442, 267.148, 392.252", \
                  "138.698, 160.255, 202.921, 266.286, 391.985", \
                  "133.103, 154.465, 197.103, 261.06, 389.75", \
                  "144.876, 163.368, 202.532, 262.872, 386.35", \
                  "204.9, 216.349, 241.958, 288.736, 401.016");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("141.469, 162.505, 204.442, 267.148, 392.252", \
                  "138.698, 160.255, 202.921, 266.286, 391.985", \
                  "133.103, 154.465, 197.103, 261.06, 389.75", \
                  "144.876, 163.368, 202.532, 262.872, 386.35", \
                  "204.9, 216.349, 241.958, 288.736, 401.016");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("120.704, 131.519, 153.06, 185.182, 248.877", \
                  "116.181, 126.995, 148.51, 180.579, 244.29", \
                  "111.427, 122.127, 143.511, 175.5, 239.108", \
                  "112.956, 122.918, 142.398, 172.872, 236.037", \
                  "112.525, 124.335, 146.708, 178.48, 239.338");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("120.704, 131.519, 153.06, 185.182, 248.877", \
                  "116.181, 126.995, 148.51, 180.579, 244.29", \
                  "111.427, 122.127, 143.511, 175.5, 239.108", \
                  "112.956, 122.918, 142.398, 172.872, 236.037", \
                  "112.525, 124.335, 146.708, 178.48, 239.338");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("146.648, 166.399, 206.396, 267.266, 390.515", \
                  "146.233, 166.059, 206.147, 267.087, 390.403", \
                  "143.552, 163.724, 204.376, 265.896, 389.791", \
                  "143.005, 162.198, 201.638, 262.239, 385.961", \
                  "169.399, 184.769, 216.182, 271.368, 390.575");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("146.648, 166.399, 206.396, 267.266, 390.515", \
                  "146.233, 166.059, 206.147, 267.087, 390.403", \
                  "143.552, 163.724, 204.376, 265.896, 389.791", \
                  "143.005, 162.198, 201.638, 262.239, 385.961", \
                  "169.399, 184.769, 216.182, 271.368, 390.575");
        }
      }
    }
  }
  cell (scl_dff_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.5092 V */
    /* Vswing = 0.5988 V measured (differential, eq. 2.43) */
    /* variant = scl scl_dff, rppd load */
    area : 46.9764;
    cell_leakage_power : 480010;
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
      capacitance : 25.5188;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("162.565, 151.717, 151.55", \
                  "178.966, 166.504, 165.608", \
                  "182.495, 170.085, 167.187");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("162.565, 151.717, 151.55", \
                  "178.966, 166.504, 165.608", \
                  "182.495, 170.085, 167.187");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-10.3841, -1.10473, 5.95087", \
                  "-14.7297, -2.27052, 5.69665", \
                  "-2.38035, 11.3933, 15.6737");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-10.3841, -1.10473, 5.95087", \
                  "-14.7297, -2.27052, 5.69665", \
                  "-2.38035, 11.3933, 15.6737");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 55.4772;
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
          values ("123.293, 134.242, 155.709, 187.361, 250.075", \
                  "119.003, 129.932, 151.322, 182.856, 245.527", \
                  "115.198, 125.916, 146.979, 178.198, 240.521", \
                  "117.49, 127.6, 147.111, 176.847, 238.062", \
                  "117.362, 129.17, 151.353, 182.646, 242.448");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("123.293, 134.242, 155.709, 187.361, 250.075", \
                  "119.003, 129.932, 151.322, 182.856, 245.527", \
                  "115.198, 125.916, 146.979, 178.198, 240.521", \
                  "117.49, 127.6, 147.111, 176.847, 238.062", \
                  "117.362, 129.17, 151.353, 182.646, 242.448");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("147.861, 166.559, 204.969, 264.546, 387.225", \
                  "147.231, 165.99, 204.473, 264.127, 386.896", \
                  "144.91, 163.809, 202.559, 262.552, 385.799", \
                  "147.131, 164.445, 201.185, 259.686, 382.239", \
                  "174.002, 188.238, 217.768, 269.982, 387.278");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("147.861, 166.559, 204.969, 264.546, 387.225", \
                  "147.231, 165.99, 204.473, 264.127, 386.896", \
                  "144.91, 163.809, 202.559, 262.552, 385.799", \
                  "147.131, 164.445, 201.185, 259.686, 382.239", \
                  "174.002, 188.238, 217.768, 269.982, 387.278");
        }
      }
    }
  }
  cell (cml_latch_r) {
    /* Iss = 999.7 uA measured (target 1000 uA), VBN = 0.8803 V */
    /* Vswing = 0.5019 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* negative delay CK->Q = 12 of 50 cell_rise/cell_fall values below 0, down to -31.16 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 31.3 mV short of its zero (of +-251 mV: 43.8 % into its ramp); the latch's static clock threshold is -40.6 mV (41.9 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention) */
    /* variant = cml cml_latch, rppd load */
    area : 5.0234;
    cell_leakage_power : 2.49929e+06;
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
      capacitance : 7.28648;
      related_power_pin : VCC;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("6.80343, 8.10136, 11.9017", \
                  "11.7838, 8.32522, 12.614", \
                  "38.0857, -1.62762, 15.2383");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("6.80343, 8.10136, 11.9017", \
                  "11.7838, 8.32522, 12.614", \
                  "38.0857, -1.62762, 15.2383");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("2.50652, 10.6791, 45.2268", \
                  "11.0473, 10.5957, 40.6902", \
                  "51.5744, 45.98, 43.5383");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("2.50652, 10.6791, 45.2268", \
                  "11.0473, 10.5957, 40.6902", \
                  "51.5744, 45.98, 43.5383");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 2.10824;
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
          values ("3.37875, 4.83621, 8.28072, 13.5973, 23.9164", \
                  "4.52697, 6.37404, 9.6802, 14.5418, 24.7221", \
                  "5.67896, 7.99595, 12.2035, 17.7973, 27.861", \
                  "7.52883, 10.0106, 14.8304, 21.6163, 33.7825", \
                  "10.4977, 13.0073, 17.9871, 25.2989, 39.1445");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("3.37875, 4.83621, 8.28072, 13.5973, 23.9164", \
                  "4.52697, 6.37404, 9.6802, 14.5418, 24.7221", \
                  "5.67896, 7.99595, 12.2035, 17.7973, 27.861", \
                  "7.52883, 10.0106, 14.8304, 21.6163, 33.7825", \
                  "10.4977, 13.0073, 17.9871, 25.2989, 39.1445");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.89664, 8.30851, 15.2109, 25.8391, 46.8185", \
                  "9.5343, 11.4413, 16.6279, 26.3847, 46.7872", \
                  "24.3293, 25.4014, 28.4786, 34.7885, 51.1348", \
                  "59.1938, 59.7441, 61.3977, 65.1781, 75.7094", \
                  "117.818, 118.078, 119.014, 121.264, 128.193");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.89664, 8.30851, 15.2109, 25.8391, 46.8185", \
                  "9.5343, 11.4413, 16.6279, 26.3847, 46.7872", \
                  "24.3293, 25.4014, 28.4786, 34.7885, 51.1348", \
                  "59.1938, 59.7441, 61.3977, 65.1781, 75.7094", \
                  "117.818, 118.078, 119.014, 121.264, 128.193");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.39597, 6.88433, 10.3753, 15.6656, 26.0855", \
                  "5.21945, 7.23613, 10.7777, 15.8483, 26.2843", \
                  "1.23628, 4.58187, 9.87892, 16.334, 27.3278", \
                  "-9.85407, -5.09179, 2.57641, 11.9156, 26.9897", \
                  "-31.1607, -24.7289, -14.4091, -1.85984, 18.4597");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("5.39597, 6.88433, 10.3753, 15.6656, 26.0855", \
                  "5.21945, 7.23613, 10.7777, 15.8483, 26.2843", \
                  "1.23628, 4.58187, 9.87892, 16.334, 27.3278", \
                  "-9.85407, -5.09179, 2.57641, 11.9156, 26.9897", \
                  "-31.1607, -24.7289, -14.4091, -1.85984, 18.4597");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.76916, 8.17001, 15.1518, 25.6674, 46.7548", \
                  "6.813, 9.43163, 15.2221, 25.5481, 46.359", \
                  "13.2568, 16.5573, 22.5367, 31.1475, 49.2079", \
                  "24.524, 29.101, 36.7534, 46.8413, 65.122", \
                  "38.371, 44.6276, 54.8457, 67.5805, 89.2165");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.76916, 8.17001, 15.1518, 25.6674, 46.7548", \
                  "6.813, 9.43163, 15.2221, 25.5481, 46.359", \
                  "13.2568, 16.5573, 22.5367, 31.1475, 49.2079", \
                  "24.524, 29.101, 36.7534, 46.8413, 65.122", \
                  "38.371, 44.6276, 54.8457, 67.5805, 89.2165");
        }
      }
    }
  }
}
