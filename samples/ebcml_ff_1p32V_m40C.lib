/*
  ebcml 0.1.0 (ErrorBoundCML characterizer), corner ff_1p32V_m40C: mos_ff / hbt_bcs / res_bcs, -40 C, VDD = 1.32 V, VCC = 2.75 V.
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
  Bisection resolution: requested 0.5 ps; measured widest final bracket 0.436 ps; halving the time step on scl_dlatch_r (8 values at the grid's middle) moved them by at most 0.3785 ps; halving the time step on cml_latch_r (8 values at the grid's middle) moved them by at most 0.3784 ps. Constraint values are accurate to +-2 ps absolute (> bracket + step change); values within 2 ps of zero are zero within that bound.
  Time step: largest step 20 ps (npn13G2 cells 4 ps); setup/hold runs 0.5 of the faster transition within that. Settle time after each event: 1 ns + 15 kOhm x load, scaled by R_D / 2 kOhm for a cell whose measured R_D = Vswing/(2 Iss) exceeds 2 kOhm; a point whose output still moves by 1 % of its swing is an error. 2 points that hit "timestep too small" (a run ending a whole number of steps after its last breakpoint) ran again at 1/sqrt(2) x the step.
  Pin capacitance: charge into the pin's P side over the input ramp / its voltage step, median over the grid. Book eq. (6.13) predicts 2/3 W_n L_n C_OX per gate with C_OX = 13.2 fF/um^2 measured (Cgg/(W L) of a 10x10 um sg13_lv_nmos in strong inversion, decks/gate_cox.sp).
  Cells (Iss, Vswing measured by Sizer::library_bias at this corner; pin capacitance measured / eq. 6.13):
    scl_buf_r: Iss = 200 uA, Vswing = 0.5439 V; A=30.91 fF (6.13: 27.68 fF)
    scl_inv_r: Iss = 200 uA, Vswing = 0.5439 V; A=30.91 fF (6.13: 27.68 fF)
    scl_and2_r: Iss = 200 uA, Vswing = 0.5457 V; A=29.22 fF (6.13: 25.85 fF) B=29.75 fF (6.13: 25.85 fF)
    scl_dlatch_r: Iss = 200 uA, Vswing = 0.5447 V; D=27.03 fF (6.13: 25.44 fF) CK=28.8 fF (6.13: 25.44 fF)
    scl_dff_r: Iss = 200 uA, Vswing = 0.5447 V; D=27.27 fF (6.13: 25.44 fF) CK=59.88 fF (6.13: 50.88 fF)
    cml_latch_r: Iss = 999.8 uA, Vswing = 0.479 V; D=6.348 fF CK=1.847 fF
  Clock-to-Q vs the book's latch extension (eq. 6.14 on our scl_mux2 fit): worst |error| 25.1 % (reports/liberty.md).
*/
library (ebcml_ff_1p32V_m40C) {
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
  nom_voltage : 1.32;
  nom_temperature : -40;
  operating_conditions (ff_1p32V_m40C) {
    process : 1;
    voltage : 1.32;
    temperature : -40;
  }
  default_operating_conditions : ff_1p32V_m40C;
  voltage_map (VDD, 1.32);
  voltage_map (VCC, 2.75);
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
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4598 V */
    /* Vswing = 0.5439 V measured (differential, eq. 2.43) */
    /* variant = scl scl_buf, rppd load */
    area : 12.4332;
    cell_leakage_power : 264005;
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
      capacitance : 30.905;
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
          values ("22.9048, 33.232, 53.0028, 81.9663, 138.88", \
                  "21.9275, 30.0366, 48.3852, 77.0643, 134.128", \
                  "23.6047, 32.6214, 49.305, 72.9941, 128.95", \
                  "24.3762, 34.885, 53.8099, 79.5983, 129.688", \
                  "24.6465, 36.0109, 57.5001, 86.8014, 139.614");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("22.9048, 33.232, 53.0028, 81.9663, 138.88", \
                  "21.9275, 30.0366, 48.3852, 77.0643, 134.128", \
                  "23.6047, 32.6214, 49.305, 72.9941, 128.95", \
                  "24.3762, 34.885, 53.8099, 79.5983, 129.688", \
                  "24.6465, 36.0109, 57.5001, 86.8014, 139.614");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("27.4278, 47.1239, 85.5894, 142.411, 255.33", \
                  "22.4256, 41.6484, 82.3674, 140.87, 254.935", \
                  "42.2405, 49.809, 81.9303, 137.966, 251.544", \
                  "87.1115, 93.7223, 112.856, 151.997, 256.332", \
                  "166.491, 170.435, 182.914, 210.245, 286.995");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("27.4278, 47.1239, 85.5894, 142.411, 255.33", \
                  "22.4256, 41.6484, 82.3674, 140.87, 254.935", \
                  "42.2405, 49.809, 81.9303, 137.966, 251.544", \
                  "87.1115, 93.7223, 112.856, 151.997, 256.332", \
                  "166.491, 170.435, 182.914, 210.245, 286.995");
        }
      }
    }
  }
  cell (scl_inv_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4598 V */
    /* Vswing = 0.5439 V measured (differential, eq. 2.43) */
    /* variant = scl scl_inv, rppd load, outputs swapped (inverter) */
    area : 12.4332;
    cell_leakage_power : 264005;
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
      capacitance : 30.905;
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
          values ("22.9048, 33.232, 53.0028, 81.9663, 138.88", \
                  "21.9275, 30.0366, 48.3852, 77.0643, 134.128", \
                  "23.6047, 32.6214, 49.305, 72.9941, 128.95", \
                  "24.3762, 34.885, 53.8099, 79.5983, 129.688", \
                  "24.6465, 36.0109, 57.5001, 86.8014, 139.614");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("22.9048, 33.232, 53.0028, 81.9663, 138.88", \
                  "21.9275, 30.0366, 48.3852, 77.0643, 134.128", \
                  "23.6047, 32.6214, 49.305, 72.9941, 128.95", \
                  "24.3762, 34.885, 53.8099, 79.5983, 129.688", \
                  "24.6465, 36.0109, 57.5001, 86.8014, 139.614");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("27.4278, 47.1239, 85.5894, 142.411, 255.33", \
                  "22.4256, 41.6484, 82.3674, 140.87, 254.935", \
                  "42.2405, 49.809, 81.9303, 137.966, 251.544", \
                  "87.1115, 93.7223, 112.856, 151.997, 256.332", \
                  "166.491, 170.435, 182.914, 210.245, 286.995");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("27.4278, 47.1239, 85.5894, 142.411, 255.33", \
                  "22.4256, 41.6484, 82.3674, 140.87, 254.935", \
                  "42.2405, 49.809, 81.9303, 137.966, 251.544", \
                  "87.1115, 93.7223, 112.856, 151.997, 256.332", \
                  "166.491, 170.435, 182.914, 210.245, 286.995");
        }
      }
    }
  }
  cell (scl_and2_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4716 V */
    /* Vswing = 0.5457 V measured (differential, eq. 2.43) */
    /* variant = scl scl_and2, rppd load */
    area : 17.9036;
    cell_leakage_power : 264005;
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
      capacitance : 29.2157;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B) {
      direction : input;
      capacitance : 29.7527;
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
          values ("27.0136, 37.5852, 57.6332, 86.9405, 144.522", \
                  "24.2471, 33.156, 52.1584, 81.294, 139.174", \
                  "26.9796, 35.7003, 51.3889, 75.4968, 132.365", \
                  "28.9938, 39.1759, 57.6311, 82.8402, 131.82", \
                  "30.5602, 41.6583, 62.6881, 91.4817, 143.537");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("26.8401, 37.2675, 57.1253, 86.252, 143.542", \
                  "25.5456, 34.0137, 52.3339, 80.9183, 138.294", \
                  "28.3959, 36.7775, 52.2099, 75.9463, 131.777", \
                  "30.3246, 40.1691, 58.1422, 83.0409, 131.753", \
                  "30.9146, 42.0181, 62.8853, 91.3846, 143.054");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("40.1611, 59.3418, 97.7284, 154.89, 268.591", \
                  "31.076, 52.2094, 93.4884, 152.641, 267.873", \
                  "43.8398, 52.6221, 88.7395, 147.062, 263.029", \
                  "90.2079, 96.6949, 115.386, 156.824, 265.07", \
                  "168.854, 173.107, 185.732, 212.812, 291.372");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("37.2195, 57.2321, 96.4481, 154.162, 268.348", \
                  "31.9256, 51.8154, 92.7206, 152.025, 267.612", \
                  "48.2508, 57.3307, 90.5281, 147.472, 263.022", \
                  "91.7802, 99.1087, 118.466, 158.793, 265.637", \
                  "168.655, 173.328, 186.715, 214.413, 292.686");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("66.228, 77.0578, 96.4172, 124.141, 179.811", \
                  "63.0026, 73.5475, 92.6363, 120.151, 175.751", \
                  "65.1583, 74.1171, 91.5861, 118.163, 173.176", \
                  "76.1204, 85.4404, 102.581, 127.264, 177.849", \
                  "85.1212, 96.3645, 116.895, 145.026, 197.76");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("39.2187, 50.5067, 71.5661, 101.626, 159.71", \
                  "34.7562, 45.5348, 66.5245, 96.7241, 155.036", \
                  "33.9122, 43.2345, 60.6978, 90.1431, 148.731", \
                  "30.9588, 41.7737, 61.6153, 89.1316, 142.294", \
                  "21.3957, 33.4898, 56.1278, 87.0293, 143.041");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("73.5063, 85.6383, 113.456, 162.343, 270.237", \
                  "72.0222, 84.6289, 112.897, 162.071, 270.156", \
                  "72.9416, 84.1597, 110.483, 159.874, 269.24", \
                  "89.9065, 97.3564, 117.272, 163.175, 268.812", \
                  "135.873, 143.309, 162.506, 197.683, 288.174");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("56.1053, 75.6204, 113.839, 170.398, 283.054", \
                  "53.4137, 74.2177, 113.623, 170.793, 283.603", \
                  "57.0705, 75.1445, 113.01, 169.639, 283.885", \
                  "98.645, 108.068, 130.95, 181.166, 287.976", \
                  "172.894, 179.214, 196.255, 229.02, 316.004");
        }
      }
    }
  }
  cell (scl_dlatch_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4717 V */
    /* Vswing = 0.5447 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* variant = scl scl_dlatch, rppd load */
    area : 23.4882;
    cell_leakage_power : 264004;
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
      capacitance : 27.0338;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("64.4534, 52.6589, 55.5417", \
                  "71.8075, 58.2762, 58.187", \
                  "74.5846, 53.7111, 49.1983");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("64.4534, 52.6589, 55.5417", \
                  "71.8075, 58.2762, 58.187", \
                  "74.5846, 53.7111, 49.1983");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("8.95188, 19.8851, 43.6399", \
                  "5.8919, 16.272, 37.0281", \
                  "19.0429, 31.3315, 40.4907");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("8.95188, 19.8851, 43.6399", \
                  "5.8919, 16.272, 37.0281", \
                  "19.0429, 31.3315, 40.4907");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 28.7994;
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
          values ("75.0507, 84.6562, 103.818, 132.478, 189.44", \
                  "69.8791, 79.4027, 98.5145, 127.172, 184.293", \
                  "65.9563, 74.4787, 92.619, 120.834, 177.761", \
                  "73.4648, 81.6639, 97.9205, 122.494, 174.424", \
                  "80.5657, 89.8621, 107.76, 133.465, 183.493");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("75.0507, 84.6562, 103.818, 132.478, 189.44", \
                  "69.8791, 79.4027, 98.5145, 127.172, 184.293", \
                  "65.9563, 74.4787, 92.619, 120.834, 177.761", \
                  "73.4648, 81.6639, 97.9205, 122.494, 174.424", \
                  "80.5657, 89.8621, 107.76, 133.465, 183.493");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("131.694, 150.78, 188.838, 245.757, 359.326", \
                  "129.006, 148.576, 187.323, 244.878, 359.016", \
                  "124.43, 143.697, 182.206, 240.043, 356.639", \
                  "138.967, 155.033, 189.733, 243.702, 354.729", \
                  "202.647, 212.492, 234.653, 273.92, 373.078");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("131.694, 150.78, 188.838, 245.757, 359.326", \
                  "129.006, 148.576, 187.323, 244.878, 359.016", \
                  "124.43, 143.697, 182.206, 240.043, 356.639", \
                  "138.967, 155.033, 189.733, 243.702, 354.729", \
                  "202.647, 212.492, 234.653, 273.92, 373.078");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("114.404, 124.2, 143.722, 172.858, 230.659", \
                  "110.105, 119.905, 139.404, 168.483, 226.293", \
                  "105.796, 115.486, 134.863, 163.875, 221.603", \
                  "107.497, 116.672, 134.537, 161.799, 218.94", \
                  "106.057, 117.091, 137.914, 167.28, 223.097");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("114.404, 124.2, 143.722, 172.858, 230.659", \
                  "110.105, 119.905, 139.404, 168.483, 226.293", \
                  "105.796, 115.486, 134.863, 163.875, 221.603", \
                  "107.497, 116.672, 134.537, 161.799, 218.94", \
                  "106.057, 117.091, 137.914, 167.28, 223.097");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("136.708, 154.622, 190.885, 246.087, 357.912", \
                  "136.259, 154.246, 190.603, 245.882, 357.789", \
                  "133.508, 151.8, 188.684, 244.543, 357.064", \
                  "133.59, 150.824, 186.449, 241.28, 353.339", \
                  "161.424, 175.415, 204.061, 251.744, 359.207");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("136.708, 154.622, 190.885, 246.087, 357.912", \
                  "136.259, 154.246, 190.603, 245.882, 357.789", \
                  "133.508, 151.8, 188.684, 244.543, 357.064", \
                  "133.59, 150.824, 186.449, 241.28, 353.339", \
                  "161.424, 175.415, 204.061, 251.744, 359.207");
        }
      }
    }
  }
  cell (scl_dff_r) {
    /* Iss = 200 uA measured (target 200 uA), VBN = 0.4717 V */
    /* Vswing = 0.5447 V measured (differential, eq. 2.43) */
    /* variant = scl scl_dff, rppd load */
    area : 46.9764;
    cell_leakage_power : 528008;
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
      capacitance : 27.273;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("157.911, 148.034, 149.964", \
                  "172.707, 163.476, 164.387", \
                  "172.974, 163.166, 161.528");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("157.911, 148.034, 149.964", \
                  "172.707, 163.476, 164.387", \
                  "172.974, 163.166, 161.528");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-7.51957, 1.10473, 9.12467", \
                  "-10.3108, 1.13526, 10.5795", \
                  "1.98362, 14.2416, 19.1568");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("-7.51957, 1.10473, 9.12467", \
                  "-10.3108, 1.13526, 10.5795", \
                  "1.98362, 14.2416, 19.1568");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 59.8825;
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
          values ("117.05, 126.93, 146.322, 174.958, 231.773", \
                  "112.969, 122.832, 142.152, 170.671, 227.433", \
                  "109.564, 119.23, 138.237, 166.451, 222.888", \
                  "111.894, 121.155, 138.909, 165.573, 220.822", \
                  "110.688, 121.659, 142.224, 171.087, 225.894");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("117.051, 126.931, 146.323, 174.958, 231.773", \
                  "112.97, 122.833, 142.153, 170.672, 227.433", \
                  "109.565, 119.231, 138.238, 166.452, 222.888", \
                  "111.895, 121.156, 138.91, 165.573, 220.822", \
                  "110.689, 121.66, 142.224, 171.087, 225.894");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("137.779, 154.685, 189.432, 243.405, 354.678", \
                  "137.089, 154.055, 188.885, 242.948, 354.341", \
                  "134.665, 151.731, 186.808, 241.224, 353.13", \
                  "137.31, 152.757, 185.784, 238.653, 349.702", \
                  "164.96, 177.97, 204.863, 250.25, 355.845");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("137.779, 154.686, 189.433, 243.405, 354.678", \
                  "137.089, 154.055, 188.885, 242.948, 354.341", \
                  "134.665, 151.731, 186.808, 241.224, 353.13", \
                  "137.31, 152.757, 185.784, 238.653, 349.702", \
                  "164.96, 177.969, 204.864, 250.25, 355.844");
        }
      }
    }
  }
  cell (cml_latch_r) {
    /* Iss = 999.8 uA measured (target 1000 uA), VBN = 0.9141 V */
    /* Vswing = 0.479 V measured (differential, eq. 2.43) */
    /* hold = hold_falling: the 10 % criterion bounds what a late data edge adds to the held output (no clock-to-Q to push out) */
    /* negative delay CK->Q = 10 of 50 cell_rise/cell_fall values below 0, down to -22.94 ps at 300 ps, 0 fF: the output crossed its 50 % while CK was 22.0 mV short of its zero (of +-240 mV: 45.4 % into its ramp); the latch's static clock threshold is -25.3 mV (44.7 % into the rising clock's ramp; DC sweep with Q holding the old value, decks/latch_clock_threshold.sp): the hold pair gives way before the clock pair is balanced, so a slow clock edge reaches the switching point well before its 50 % point and the fast cell switches there. Physical, kept (Liberty's 50 % convention) */
    /* variant = cml cml_latch, rppd load */
    area : 5.0234;
    cell_leakage_power : 2.74956e+06;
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
      capacitance : 6.3484;
      related_power_pin : VCC;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("7.1615, 8.10136, 11.9017", \
                  "11.4155, 8.70364, 13.0209", \
                  "37.2923, 2.84833, 17.8507");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("7.1615, 8.10136, 11.9017", \
                  "11.4155, 8.70364, 13.0209", \
                  "37.2923, 2.84833, 17.8507");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("1.4323, 8.4696, 38.8792", \
                  "8.83785, 9.08205, 33.7729", \
                  "41.6563, 37.435, 37.0075");
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("10, 60, 200");
          index_2 ("10, 60, 200");
          values ("1.4323, 8.4696, 38.8792", \
                  "8.83785, 9.08205, 33.7729", \
                  "41.6563, 37.435, 37.0075");
        }
      }
    }
    pin (CK) {
      direction : input;
      clock : true;
      capacitance : 1.84687;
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
          values ("2.80269, 4.21427, 7.46835, 12.5788, 22.2025", \
                  "3.80513, 5.54553, 8.6817, 13.3855, 23.0375", \
                  "4.9934, 7.18664, 11.1206, 16.3276, 25.8312", \
                  "7.06317, 9.42427, 13.98, 20.3239, 31.5822", \
                  "10.4198, 12.8083, 17.5394, 24.4491, 37.3939");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("2.80269, 4.21427, 7.46835, 12.5788, 22.2025", \
                  "3.80513, 5.54553, 8.6817, 13.3855, 23.0375", \
                  "4.9934, 7.18664, 11.1206, 16.3276, 25.8312", \
                  "7.06317, 9.42427, 13.98, 20.3239, 31.5822", \
                  "10.4198, 12.8083, 17.5394, 24.4491, 37.3939");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.11235, 7.32604, 13.9113, 24.0321, 43.9954", \
                  "7.86048, 9.7634, 14.8548, 24.3553, 43.92", \
                  "20.0344, 21.1019, 24.2111, 30.6059, 46.834", \
                  "48.7549, 49.2518, 51.0146, 54.8661, 65.634", \
                  "96.9988, 97.2478, 98.2037, 100.578, 107.754");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.11235, 7.32604, 13.9113, 24.0321, 43.9954", \
                  "7.86048, 9.7634, 14.8548, 24.3553, 43.92", \
                  "20.0344, 21.1019, 24.2111, 30.6059, 46.834", \
                  "48.7549, 49.2518, 51.0146, 54.8661, 65.634", \
                  "96.9988, 97.2478, 98.2037, 100.578, 107.754");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.15375, 5.54331, 8.89088, 13.9717, 23.8436", \
                  "3.85088, 5.76553, 9.12704, 14.0169, 23.9612", \
                  "0.752885, 3.79008, 8.57949, 14.4412, 24.6485", \
                  "-7.3673, -3.19623, 3.5123, 11.7299, 25.1607", \
                  "-22.9386, -17.3588, -8.51341, 2.28535, 20.1134");
        }
        cell_fall (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("4.15375, 5.54331, 8.89088, 13.9717, 23.8436", \
                  "3.85088, 5.76553, 9.12704, 14.0169, 23.9612", \
                  "0.752885, 3.79008, 8.57949, 14.4412, 24.6485", \
                  "-7.3673, -3.19623, 3.5123, 11.7299, 25.1607", \
                  "-22.9386, -17.3588, -8.51341, 2.28535, 20.1134");
        }
        rise_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("3.91505, 7.16309, 13.8315, 23.9281, 43.9231", \
                  "5.48696, 8.09173, 13.7273, 23.6458, 43.6218", \
                  "11.0441, 14.0416, 19.6633, 27.9484, 45.3851", \
                  "21.1791, 25.207, 31.9858, 41.1922, 58.3434", \
                  "34.5179, 39.8894, 48.6542, 59.8119, 79.1594");
        }
        fall_transition (delay_template_5x5) {
          index_1 ("5, 20, 60, 150, 300");
          index_2 ("0, 10, 30, 60, 120");
          values ("3.91505, 7.16309, 13.8315, 23.9281, 43.9231", \
                  "5.48696, 8.09173, 13.7273, 23.6458, 43.6218", \
                  "11.0441, 14.0416, 19.6633, 27.9484, 45.3851", \
                  "21.1791, 25.207, 31.9858, 41.1922, 58.3434", \
                  "34.5179, 39.8894, 48.6542, 59.8119, 79.1594");
        }
      }
    }
  }
}
