/* Hand-made test input for serec's Verilog writer (tests/test_15_verilog.py): the shape of the
   characterized Liberty (lib/serec_tt_025C_1v80.lib), with invented numbers. Not a characterization:
   nothing in it was simulated. Four cells: iecrl_nand2, iecrl_dff, cmos_inv, tie. As serec.views.liberty
   writes them, the through arcs (combinational, from an input rail) carry their own index_1: the
   input rail's transition at each characterization frequency, rising (so falling frequency). */
library (serec_tt_025C_1v80) {
  comment : "serec I-ECRL cells, hand-made test case (invented numbers)";
  technology (cmos);
  delay_model : table_lookup;
  revision : 1.0;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 88.8889;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 88.8889;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 50;
  slew_upper_threshold_pct_fall : 90;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  operating_conditions (tt_025C_1v80) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : tt_025C_1v80;
  /* index_1: the power clock's 10-90 % transition at 100, 60, 40, 20, 10 and 5 MHz (a triangle
     rising over T/2); index_2: the loads 2, 5, 10, 20, 40 fF */
  lu_table_template (serec_clock_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("4, 6.66667, 10, 20, 40, 80");
    index_2 ("0.0020, 0.0050, 0.0100, 0.0200, 0.0400");
  }
  lu_table_template (serec_clock) {
    variable_1 : related_pin_transition;
    index_1 ("4, 6.66667, 10, 20, 40, 80");
  }
  power_lut_template (serec_clock_power) {
    variable_1 : input_transition_time;
    index_1 ("4, 6.66667, 10, 20, 40, 80");
  }
  lu_table_template (serec_cmos_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.5");
    index_2 ("0.0020, 0.0050, 0.0100, 0.0200, 0.0400");
  }
  cell (iecrl_nand2) {
    area : 20.0192;
    cell_leakage_power : 0.0215;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0031;
      internal_power () {
        rise_power (serec_clock_power) {
          values ("5.6375, 5.0225, 4.7150, 4.4075, 4.2538, 4.1769");
        }
        fall_power (serec_clock_power) {
          values ("-4.2640, -3.8704, -3.6736, -3.4768, -3.3784, -3.3292");
        }
      }
    }
    pin (PC2) {
      direction : input;
      capacitance : 0.0004;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0011;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.5000, -2.5000, -3.7500, -7.5000, -15.0000, -30.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.7500, 4.5833, 6.8750, 13.7500, 27.5000, 55.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.5000, 0.8333, 1.2500, 2.5000, 5.0000, 10.0000");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.5500, -2.5833, -3.8750, -7.7500, -15.5000, -31.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.8000, 4.6667, 7.0000, 14.0000, 28.0000, 56.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.5500, 0.9167, 1.3750, 2.7500, 5.5000, 11.0000");
        }
      }
    }
    pin (B) {
      direction : input;
      capacitance : 0.0010;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.4000, -2.3333, -3.5000, -7.0000, -14.0000, -28.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.8500, 4.7500, 7.1250, 14.2500, 28.5000, 57.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.6000, 1.0000, 1.5000, 3.0000, 6.0000, 12.0000");
        }
      }
    }
    pin (BB) {
      direction : input;
      capacitance : 0.0013;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.4500, -2.4167, -3.6250, -7.2500, -14.5000, -29.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.9000, 4.8333, 7.2500, 14.5000, 29.0000, 58.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.6500, 1.0833, 1.6250, 3.2500, 6.5000, 13.0000");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "(AB | BB)";
      max_capacitance : 0.0400;
      max_fanout : 4;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (serec_clock_load) {
          values ("2.6150, 2.6375, 2.6750, 2.7500, 2.9000", \
                  "4.3583, 4.3958, 4.4583, 4.5833, 4.8333", \
                  "6.5375, 6.5938, 6.6875, 6.8750, 7.2500", \
                  "13.0750, 13.1875, 13.3750, 13.7500, 14.5000", \
                  "26.1500, 26.3750, 26.7500, 27.5000, 29.0000", \
                  "52.3000, 52.7500, 53.5000, 55.0000, 58.0000");
        }
        rise_transition (serec_clock_load) {
          values ("4.0992, 4.1232, 4.1632, 4.2432, 4.4032", \
                  "6.8320, 6.8720, 6.9387, 7.0720, 7.3387", \
                  "10.2480, 10.3080, 10.4080, 10.6080, 11.0080", \
                  "20.4960, 20.6160, 20.8160, 21.2160, 22.0160", \
                  "40.9920, 41.2320, 41.6320, 42.4320, 44.0320", \
                  "81.9840, 82.4640, 83.2640, 84.8640, 88.0640");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (serec_clock_load) {
          values ("2.0120, 2.0300, 2.0600, 2.1200, 2.2400", \
                  "3.3533, 3.3833, 3.4333, 3.5333, 3.7333", \
                  "5.0300, 5.0750, 5.1500, 5.3000, 5.6000", \
                  "10.0600, 10.1500, 10.3000, 10.6000, 11.2000", \
                  "20.1200, 20.3000, 20.6000, 21.2000, 22.4000", \
                  "40.2400, 40.6000, 41.2000, 42.4000, 44.8000");
        }
        fall_transition (serec_clock_load) {
          values ("4.1000, 4.1300, 4.1800, 4.2800, 4.4800", \
                  "6.8333, 6.8833, 6.9667, 7.1333, 7.4667", \
                  "10.2500, 10.3250, 10.4500, 10.7000, 11.2000", \
                  "20.5000, 20.6500, 20.9000, 21.4000, 22.4000", \
                  "41.0000, 41.3000, 41.8000, 42.8000, 44.8000", \
                  "82.0000, 82.6000, 83.6000, 85.6000, 89.6000");
        }
      }
      timing () {
        related_pin : "AB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (serec_clock_load) {
          index_1 ("4.28, 7.13334, 10.7, 21.4, 42.8, 85.6");
          values ("0.1600, 0.1750, 0.2000, 0.2500, 0.3500", \
                  "0.2667, 0.2917, 0.3333, 0.4167, 0.5833", \
                  "0.4000, 0.4375, 0.5000, 0.6250, 0.8750", \
                  "0.8000, 0.8750, 1.0000, 1.2500, 1.7500", \
                  "1.6000, 1.7500, 2.0000, 2.5000, 3.5000", \
                  "3.2000, 3.5000, 4.0000, 5.0000, 7.0000");
        }
        rise_transition (serec_clock_load) {
          index_1 ("4.28, 7.13334, 10.7, 21.4, 42.8, 85.6");
          values ("4.1360, 4.1600, 4.2000, 4.2800, 4.4400", \
                  "6.8933, 6.9333, 7.0000, 7.1333, 7.4000", \
                  "10.3400, 10.4000, 10.5000, 10.7000, 11.1000", \
                  "20.6800, 20.8000, 21.0000, 21.4000, 22.2000", \
                  "41.3600, 41.6000, 42.0000, 42.8000, 44.4000", \
                  "82.7200, 83.2000, 84.0000, 85.6000, 88.8000");
        }
      }
      timing () {
        related_pin : "BB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (serec_clock_load) {
          index_1 ("4.296, 7.16, 10.74, 21.48, 42.96, 85.92");
          values ("0.1800, 0.1950, 0.2200, 0.2700, 0.3700", \
                  "0.3000, 0.3250, 0.3667, 0.4500, 0.6167", \
                  "0.4500, 0.4875, 0.5500, 0.6750, 0.9250", \
                  "0.9000, 0.9750, 1.1000, 1.3500, 1.8500", \
                  "1.8000, 1.9500, 2.2000, 2.7000, 3.7000", \
                  "3.6000, 3.9000, 4.4000, 5.4000, 7.4000");
        }
        rise_transition (serec_clock_load) {
          index_1 ("4.296, 7.16, 10.74, 21.48, 42.96, 85.92");
          values ("4.1520, 4.1760, 4.2160, 4.2960, 4.4560", \
                  "6.9200, 6.9600, 7.0267, 7.1600, 7.4267", \
                  "10.3800, 10.4400, 10.5400, 10.7400, 11.1400", \
                  "20.7600, 20.8800, 21.0800, 21.4800, 22.2800", \
                  "41.5200, 41.7600, 42.1600, 42.9600, 44.5600", \
                  "83.0400, 83.5200, 84.3200, 85.9200, 89.1200");
        }
      }
    }
    pin (YB) {
      direction : output;
      function : "(A & B)";
      max_capacitance : 0.0400;
      max_fanout : 4;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (serec_clock_load) {
          values ("2.7650, 2.7875, 2.8250, 2.9000, 3.0500", \
                  "4.6083, 4.6458, 4.7083, 4.8333, 5.0833", \
                  "6.9125, 6.9688, 7.0625, 7.2500, 7.6250", \
                  "13.8250, 13.9375, 14.1250, 14.5000, 15.2500", \
                  "27.6500, 27.8750, 28.2500, 29.0000, 30.5000", \
                  "55.3000, 55.7500, 56.5000, 58.0000, 61.0000");
        }
        rise_transition (serec_clock_load) {
          values ("4.1040, 4.1280, 4.1680, 4.2480, 4.4080", \
                  "6.8400, 6.8800, 6.9467, 7.0800, 7.3467", \
                  "10.2600, 10.3200, 10.4200, 10.6200, 11.0200", \
                  "20.5200, 20.6400, 20.8400, 21.2400, 22.0400", \
                  "41.0400, 41.2800, 41.6800, 42.4800, 44.0800", \
                  "82.0800, 82.5600, 83.3600, 84.9600, 88.1600");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (serec_clock_load) {
          values ("2.1120, 2.1300, 2.1600, 2.2200, 2.3400", \
                  "3.5200, 3.5500, 3.6000, 3.7000, 3.9000", \
                  "5.2800, 5.3250, 5.4000, 5.5500, 5.8500", \
                  "10.5600, 10.6500, 10.8000, 11.1000, 11.7000", \
                  "21.1200, 21.3000, 21.6000, 22.2000, 23.4000", \
                  "42.2400, 42.6000, 43.2000, 44.4000, 46.8000");
        }
        fall_transition (serec_clock_load) {
          values ("4.1040, 4.1340, 4.1840, 4.2840, 4.4840", \
                  "6.8400, 6.8900, 6.9733, 7.1400, 7.4733", \
                  "10.2600, 10.3350, 10.4600, 10.7100, 11.2100", \
                  "20.5200, 20.6700, 20.9200, 21.4200, 22.4200", \
                  "41.0400, 41.3400, 41.8400, 42.8400, 44.8400", \
                  "82.0800, 82.6800, 83.6800, 85.6800, 89.6800");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (serec_clock_load) {
          index_1 ("4.324, 7.20667, 10.81, 21.62, 43.24, 86.48");
          values ("0.2150, 0.2300, 0.2550, 0.3050, 0.4050", \
                  "0.3583, 0.3833, 0.4250, 0.5083, 0.6750", \
                  "0.5375, 0.5750, 0.6375, 0.7625, 1.0125", \
                  "1.0750, 1.1500, 1.2750, 1.5250, 2.0250", \
                  "2.1500, 2.3000, 2.5500, 3.0500, 4.0500", \
                  "4.3000, 4.6000, 5.1000, 6.1000, 8.1000");
        }
        rise_transition (serec_clock_load) {
          index_1 ("4.324, 7.20667, 10.81, 21.62, 43.24, 86.48");
          values ("4.1800, 4.2040, 4.2440, 4.3240, 4.4840", \
                  "6.9667, 7.0067, 7.0733, 7.2067, 7.4733", \
                  "10.4500, 10.5100, 10.6100, 10.8100, 11.2100", \
                  "20.9000, 21.0200, 21.2200, 21.6200, 22.4200", \
                  "41.8000, 42.0400, 42.4400, 43.2400, 44.8400", \
                  "83.6000, 84.0800, 84.8800, 86.4800, 89.6800");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (serec_clock_load) {
          index_1 ("4.308, 7.18, 10.77, 21.54, 43.08, 86.16");
          values ("0.1950, 0.2100, 0.2350, 0.2850, 0.3850", \
                  "0.3250, 0.3500, 0.3917, 0.4750, 0.6417", \
                  "0.4875, 0.5250, 0.5875, 0.7125, 0.9625", \
                  "0.9750, 1.0500, 1.1750, 1.4250, 1.9250", \
                  "1.9500, 2.1000, 2.3500, 2.8500, 3.8500", \
                  "3.9000, 4.2000, 4.7000, 5.7000, 7.7000");
        }
        rise_transition (serec_clock_load) {
          index_1 ("4.308, 7.18, 10.77, 21.54, 43.08, 86.16");
          values ("4.1640, 4.1880, 4.2280, 4.3080, 4.4680", \
                  "6.9400, 6.9800, 7.0467, 7.1800, 7.4467", \
                  "10.4100, 10.4700, 10.5700, 10.7700, 11.1700", \
                  "20.8200, 20.9400, 21.1400, 21.5400, 22.3400", \
                  "41.6400, 41.8800, 42.2800, 43.0800, 44.6800", \
                  "83.2800, 83.7600, 84.5600, 86.1600, 89.3600");
        }
      }
    }
  }
  cell (iecrl_dff) {
    area : 32.5312;
    cell_leakage_power : 0.0387;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "PC";
    }
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.0034;
      internal_power () {
        rise_power (serec_clock_power) {
          values ("5.3625, 4.7775, 4.4850, 4.1925, 4.0463, 3.9731");
        }
        fall_power (serec_clock_power) {
          values ("-4.0560, -3.6816, -3.4944, -3.3072, -3.2136, -3.1668");
        }
      }
    }
    pin (PC2) {
      direction : input;
      clock : true;
      capacitance : 0.0033;
      internal_power () {
        rise_power (serec_clock_power) {
          values ("5.0875, 4.5325, 4.2550, 3.9775, 3.8388, 3.7694");
        }
        fall_power (serec_clock_power) {
          values ("-3.8480, -3.4928, -3.3152, -3.1376, -3.0488, -3.0044");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.3000, -2.1667, -3.2500, -6.5000, -13.0000, -26.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.6500, 4.4167, 6.6250, 13.2500, 26.5000, 53.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.4500, 0.7500, 1.1250, 2.2500, 4.5000, 9.0000");
        }
      }
    }
    pin (DB) {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (serec_clock) {
          values ("-1.3500, -2.2500, -3.3750, -6.7500, -13.5000, -27.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        fall_constraint (serec_clock) {
          values ("2.7000, 4.5000, 6.7500, 13.5000, 27.0000, 54.0000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : setup_falling;
        rise_constraint (serec_clock) {
          values ("0.4000, 0.6667, 1.0000, 2.0000, 4.0000, 8.0000");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.0400;
      max_fanout : 4;
      timing () {
        related_pin : "PC2";
        timing_type : rising_edge;
        cell_rise (serec_clock_load) {
          values ("2.5150, 2.5375, 2.5750, 2.6500, 2.8000", \
                  "4.1917, 4.2292, 4.2917, 4.4167, 4.6667", \
                  "6.2875, 6.3437, 6.4375, 6.6250, 7.0000", \
                  "12.5750, 12.6875, 12.8750, 13.2500, 14.0000", \
                  "25.1500, 25.3750, 25.7500, 26.5000, 28.0000", \
                  "50.3000, 50.7500, 51.5000, 53.0000, 56.0000");
        }
        rise_transition (serec_clock_load) {
          values ("4.0960, 4.1200, 4.1600, 4.2400, 4.4000", \
                  "6.8267, 6.8667, 6.9333, 7.0667, 7.3333", \
                  "10.2400, 10.3000, 10.4000, 10.6000, 11.0000", \
                  "20.4800, 20.6000, 20.8000, 21.2000, 22.0000", \
                  "40.9600, 41.2000, 41.6000, 42.4000, 44.0000", \
                  "81.9200, 82.4000, 83.2000, 84.8000, 88.0000");
        }
      }
      timing () {
        related_pin : "PC2";
        timing_type : falling_edge;
        cell_fall (serec_clock_load) {
          values ("1.9120, 1.9300, 1.9600, 2.0200, 2.1400", \
                  "3.1867, 3.2167, 3.2667, 3.3667, 3.5667", \
                  "4.7800, 4.8250, 4.9000, 5.0500, 5.3500", \
                  "9.5600, 9.6500, 9.8000, 10.1000, 10.7000", \
                  "19.1200, 19.3000, 19.6000, 20.2000, 21.4000", \
                  "38.2400, 38.6000, 39.2000, 40.4000, 42.8000");
        }
        fall_transition (serec_clock_load) {
          values ("4.0960, 4.1260, 4.1760, 4.2760, 4.4760", \
                  "6.8267, 6.8767, 6.9600, 7.1267, 7.4600", \
                  "10.2400, 10.3150, 10.4400, 10.6900, 11.1900", \
                  "20.4800, 20.6300, 20.8800, 21.3800, 22.3800", \
                  "40.9600, 41.2600, 41.7600, 42.7600, 44.7600", \
                  "81.9200, 82.5200, 83.5200, 85.5200, 89.5200");
        }
      }
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.0400;
      max_fanout : 4;
      timing () {
        related_pin : "PC2";
        timing_type : rising_edge;
        cell_rise (serec_clock_load) {
          values ("2.5650, 2.5875, 2.6250, 2.7000, 2.8500", \
                  "4.2750, 4.3125, 4.3750, 4.5000, 4.7500", \
                  "6.4125, 6.4687, 6.5625, 6.7500, 7.1250", \
                  "12.8250, 12.9375, 13.1250, 13.5000, 14.2500", \
                  "25.6500, 25.8750, 26.2500, 27.0000, 28.5000", \
                  "51.3000, 51.7500, 52.5000, 54.0000, 57.0000");
        }
        rise_transition (serec_clock_load) {
          values ("4.0976, 4.1216, 4.1616, 4.2416, 4.4016", \
                  "6.8293, 6.8693, 6.9360, 7.0693, 7.3360", \
                  "10.2440, 10.3040, 10.4040, 10.6040, 11.0040", \
                  "20.4880, 20.6080, 20.8080, 21.2080, 22.0080", \
                  "40.9760, 41.2160, 41.6160, 42.4160, 44.0160", \
                  "81.9520, 82.4320, 83.2320, 84.8320, 88.0320");
        }
      }
      timing () {
        related_pin : "PC2";
        timing_type : falling_edge;
        cell_fall (serec_clock_load) {
          values ("1.9620, 1.9800, 2.0100, 2.0700, 2.1900", \
                  "3.2700, 3.3000, 3.3500, 3.4500, 3.6500", \
                  "4.9050, 4.9500, 5.0250, 5.1750, 5.4750", \
                  "9.8100, 9.9000, 10.0500, 10.3500, 10.9500", \
                  "19.6200, 19.8000, 20.1000, 20.7000, 21.9000", \
                  "39.2400, 39.6000, 40.2000, 41.4000, 43.8000");
        }
        fall_transition (serec_clock_load) {
          values ("4.0980, 4.1280, 4.1780, 4.2780, 4.4780", \
                  "6.8300, 6.8800, 6.9633, 7.1300, 7.4633", \
                  "10.2450, 10.3200, 10.4450, 10.6950, 11.1950", \
                  "20.4900, 20.6400, 20.8900, 21.3900, 22.3900", \
                  "40.9800, 41.2800, 41.7800, 42.7800, 44.7800", \
                  "81.9600, 82.5600, 83.5600, 85.5600, 89.5600");
        }
      }
    }
  }
  cell (cmos_inv) {
    area : 12.5120;
    cell_leakage_power : 0.0112;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (PC) {
      direction : input;
      capacitance : 0.0004;
    }
    pin (PC2) {
      direction : input;
      capacitance : 0.0004;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.0400;
      max_fanout : 4;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (serec_cmos_load) {
          values ("0.0498, 0.0717, 0.1082, 0.1812, 0.3272", \
                  "0.0561, 0.0780, 0.1145, 0.1875, 0.3335", \
                  "0.0666, 0.0885, 0.1250, 0.1980, 0.3440", \
                  "0.0876, 0.1095, 0.1460, 0.2190, 0.3650", \
                  "0.1506, 0.1725, 0.2090, 0.2820, 0.4280");
        }
        cell_fall (serec_cmos_load) {
          values ("0.0316, 0.0463, 0.0708, 0.1198, 0.2178", \
                  "0.0358, 0.0505, 0.0750, 0.1240, 0.2220", \
                  "0.0428, 0.0575, 0.0820, 0.1310, 0.2290", \
                  "0.0568, 0.0715, 0.0960, 0.1450, 0.2430", \
                  "0.0988, 0.1135, 0.1380, 0.1870, 0.2850");
        }
        rise_transition (serec_cmos_load) {
          values ("0.0462, 0.0798, 0.1358, 0.2478, 0.4718", \
                  "0.0489, 0.0825, 0.1385, 0.2505, 0.4745", \
                  "0.0534, 0.0870, 0.1430, 0.2550, 0.4790", \
                  "0.0624, 0.0960, 0.1520, 0.2640, 0.4880", \
                  "0.0894, 0.1230, 0.1790, 0.2910, 0.5150");
        }
        fall_transition (serec_cmos_load) {
          values ("0.0336, 0.0564, 0.0944, 0.1704, 0.3224", \
                  "0.0357, 0.0585, 0.0965, 0.1725, 0.3245", \
                  "0.0392, 0.0620, 0.1000, 0.1760, 0.3280", \
                  "0.0462, 0.0690, 0.1070, 0.1830, 0.3350", \
                  "0.0672, 0.0900, 0.1280, 0.2040, 0.3560");
        }
      }
    }
  }
  cell (tie) {
    area : 12.5120;
    cell_leakage_power : 0.0089;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin (VPB) {
      pg_type : nwell;
      physical_connection : device_layer;
      voltage_name : "VPB";
    }
    pg_pin (VNB) {
      pg_type : pwell;
      physical_connection : device_layer;
      voltage_name : "VNB";
    }
    pin (PC) {
      direction : input;
      capacitance : 0.0004;
    }
    pin (PC2) {
      direction : input;
      capacitance : 0.0004;
    }
    pin (HI) {
      direction : output;
      function : "1";
    }
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
}
