/* tt_125_1v98: sram_8x8, sram_16x16, sram_32x8 and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */
/* Runs: make lib on commit 2693a52 */
/* Chosen codes: make leakage on commit abdbea6, through doc/datasheet.rst */
/* Chosen codes: signoff run signoff/sram.toml on commit abdbea6, through doc/datasheet.rst */
/* Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml */
/* DAC pins: the bench lib_dac of signoff/sweep.toml */
/* DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml */
library (eisberg_tt_125_1v98) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.98;
  voltage_map (VDD, 1.98);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.98);
  voltage_map (VPW, -0.5992);
  voltage_map (VNEG, -0.6);
  operating_conditions (tt_125_1v98) {
    process : 1;
    temperature : 125;
    voltage : 1.98;
  }
  default_operating_conditions : tt_125_1v98;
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
    cell_leakage_power : 38.5951;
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
      value : 38.5951;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021215;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021215;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.007607;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.007593;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.007607;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.007586;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_16x16) {
    area : 3066.7672;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 99.0455;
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
      value : 99.0455;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.042855;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.042081;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.041935;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.041971;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.042066;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.041922;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.041962;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.042059;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.041917;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.041962;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.042063;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.041925;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.041971;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.042077;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.041940;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.042017;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.013250;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL8) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL9) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL10) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL11) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL12) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL13) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL14) {
      direction : inout;
      capacitance : 0.013233;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL15) {
      direction : inout;
      capacitance : 0.013250;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.013220;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB8) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB9) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB10) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB11) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB12) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB13) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB14) {
      direction : inout;
      capacitance : 0.013219;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB15) {
      direction : inout;
      capacitance : 0.013220;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_32x8) {
    area : 3105.2472;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 96.0441;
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
      value : 96.0441;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021216;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021209;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.021210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.021210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.021213;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.021214;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.021229;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.020718;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL16) {
      direction : input;
      capacitance : 0.020718;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL17) {
      direction : input;
      capacitance : 0.021229;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL18) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL19) {
      direction : input;
      capacitance : 0.021214;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL20) {
      direction : input;
      capacitance : 0.021212;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL21) {
      direction : input;
      capacitance : 0.021210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL22) {
      direction : input;
      capacitance : 0.021210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL23) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL24) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL25) {
      direction : input;
      capacitance : 0.021207;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL26) {
      direction : input;
      capacitance : 0.021209;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL27) {
      direction : input;
      capacitance : 0.021211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL28) {
      direction : input;
      capacitance : 0.021211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL29) {
      direction : input;
      capacitance : 0.021216;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL30) {
      direction : input;
      capacitance : 0.021218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL31) {
      direction : input;
      capacitance : 0.021224;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.025269;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.025238;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.025269;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.025212;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.025211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.025210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.025210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.025210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.025210;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.025211;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.025212;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (dac_5b) {
    area : 5295.6150;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 525.579;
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
      value : 1.87024;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & !B4";
      value : 553.816;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & !B4";
      value : 554.153;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & !B4";
      value : 554.515;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & !B4";
      value : 555.073;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & !B4";
      value : 555.592;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & !B4";
      value : 556.098;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & !B4";
      value : 556.538;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & !B4";
      value : 557.093;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & !B4";
      value : 557.516;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & !B4";
      value : 558.005;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & !B4";
      value : 558.46;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & !B4";
      value : 558.948;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & !B4";
      value : 559.384;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & !B4";
      value : 559.851;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & !B4";
      value : 560.326;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & B4";
      value : 560.854;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & B4";
      value : 561.253;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & B4";
      value : 561.709;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & B4";
      value : 562.144;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & B4";
      value : 562.627;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & B4";
      value : 563.06;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & B4";
      value : 563.521;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & B4";
      value : 563.988;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & B4";
      value : 564.462;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & B4";
      value : 564.894;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & B4";
      value : 565.355;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & B4";
      value : 565.823;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & B4";
      value : 566.279;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & B4";
      value : 566.751;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & B4";
      value : 567.223;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & B4";
      value : 1.35896;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.014406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.014523;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.014562;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      capacitance : 0.014377;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B4) {
      direction : input;
      capacitance : 0.014435;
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
