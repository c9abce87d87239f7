/* ff_m40_1v98: sram_8x8, sram_16x16, sram_32x8 and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */
/* Runs: make lib on commit 2693a52 */
/* Chosen codes: make leakage on commit abdbea6, through doc/datasheet.rst */
/* Chosen codes: signoff run signoff/sram.toml on commit abdbea6, through doc/datasheet.rst */
/* Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml */
/* DAC pins: the bench lib_dac of signoff/sweep.toml */
/* DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml */
library (eisberg_ff_m40_1v98) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.98;
  voltage_map (VDD, 1.98);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.98);
  voltage_map (VPW, 0);
  voltage_map (VNEG, -0.6);
  operating_conditions (ff_m40_1v98) {
    process : 1;
    temperature : -40;
    voltage : 1.98;
  }
  default_operating_conditions : ff_m40_1v98;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  cell (sram_8x8) {
    area : 1131.2616;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0.698291;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      value : 0.698291;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.022281;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.022272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.022272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.022281;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.007687;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.007673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.007687;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.007665;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.007665;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.007664;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.007664;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.007664;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.007664;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.007665;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.007665;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_16x16) {
    area : 3066.7672;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 2.2619;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      value : 2.2619;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.043934;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.044185;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.044224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.044108;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.044235;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.044035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.044096;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.044227;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.044031;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.044096;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.044231;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.044039;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.044105;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.044245;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.044053;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.043651;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.013389;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL8) {
      direction : inout;
      capacitance : 0.013377;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL9) {
      direction : inout;
      capacitance : 0.013368;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL10) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL11) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL12) {
      direction : inout;
      capacitance : 0.013376;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL13) {
      direction : inout;
      capacitance : 0.013377;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL14) {
      direction : inout;
      capacitance : 0.013368;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL15) {
      direction : inout;
      capacitance : 0.013393;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.013362;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.013359;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB8) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB9) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB10) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB11) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB12) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB13) {
      direction : inout;
      capacitance : 0.013361;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB14) {
      direction : inout;
      capacitance : 0.013439;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB15) {
      direction : inout;
      capacitance : 0.013362;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_32x8) {
    area : 3105.2472;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 2.37773;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VPW) {
      voltage_name : VPW;
      pg_type : pwell;
      physical_connection : device_layer;
    }
    pg_pin (VNW) {
      voltage_name : VNW;
      pg_type : nwell;
      physical_connection : device_layer;
    }
    leakage_power () {
      value : 2.37773;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.022349;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.022273;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.022268;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.022268;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.022266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.022267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.022267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.022269;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.022270;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.022280;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.022286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.021775;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL16) {
      direction : input;
      capacitance : 0.021775;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL17) {
      direction : input;
      capacitance : 0.022286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL18) {
      direction : input;
      capacitance : 0.022280;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL19) {
      direction : input;
      capacitance : 0.022270;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL20) {
      direction : input;
      capacitance : 0.022269;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL21) {
      direction : input;
      capacitance : 0.022267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL22) {
      direction : input;
      capacitance : 0.022267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL23) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL24) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL25) {
      direction : input;
      capacitance : 0.022264;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL26) {
      direction : input;
      capacitance : 0.022266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL27) {
      direction : input;
      capacitance : 0.022268;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL28) {
      direction : input;
      capacitance : 0.022268;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL29) {
      direction : input;
      capacitance : 0.022273;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL30) {
      direction : input;
      capacitance : 0.022275;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL31) {
      direction : input;
      capacitance : 0.022281;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.025494;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.025464;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.025494;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.025436;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.025436;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.025434;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.025434;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.025434;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.025434;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.025436;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.025436;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (dac_5b) {
    area : 5295.6150;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 637.03;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VNEG) {
      voltage_name : VNEG;
      pg_type : primary_ground;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & !B4";
      value : 0.0008334;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & !B4";
      value : 679.491;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & !B4";
      value : 679.491;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & !B4";
      value : 679.491;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & !B4";
      value : 679.497;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & !B4";
      value : 679.491;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & !B4";
      value : 679.497;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & !B4";
      value : 679.494;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & !B4";
      value : 679.497;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & !B4";
      value : 679.497;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & !B4";
      value : 679.5;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & B4";
      value : 679.497;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & B4";
      value : 679.5;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & B4";
      value : 679.5;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & B4";
      value : 679.5;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & B4";
      value : 679.506;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & B4";
      value : 679.5;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & B4";
      value : 679.506;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & B4";
      value : 679.503;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & B4";
      value : 679.506;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & B4";
      value : 679.506;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & B4";
      value : 0.0146088;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.013454;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.013809;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.013949;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      capacitance : 0.013968;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B4) {
      direction : input;
      capacitance : 0.013649;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (OUT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}
