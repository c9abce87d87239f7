/* tt_125_1v62: sram_8x8, sram_16x16, sram_32x8 and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */
/* Runs: make lib on commit 2693a52 */
/* Chosen codes: make leakage on commit abdbea6, through doc/datasheet.rst */
/* Chosen codes: signoff run signoff/sram.toml on commit abdbea6, through doc/datasheet.rst */
/* Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml */
/* DAC pins: the bench lib_dac of signoff/sweep.toml */
/* DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml */
library (eisberg_tt_125_1v62) {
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
  nom_voltage : 1.62;
  voltage_map (VDD, 1.62);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.62);
  voltage_map (VPW, -0.599);
  voltage_map (VNEG, -0.6);
  operating_conditions (tt_125_1v62) {
    process : 1;
    temperature : 125;
    voltage : 1.62;
  }
  default_operating_conditions : tt_125_1v62;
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
    cell_leakage_power : 30.6363;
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
      value : 30.6363;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021030;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021029;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021027;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021027;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021029;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021030;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.007703;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.007689;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.007703;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.007683;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.007682;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.007683;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_16x16) {
    area : 3066.7672;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 77.7913;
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
      value : 77.7913;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.041595;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.041563;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.041558;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.041549;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.041548;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.041544;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.041540;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.041540;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.041540;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.041540;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.041544;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.041548;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.041549;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.041558;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.041563;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.041595;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.013424;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL8) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL9) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL10) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL11) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL12) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL13) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL14) {
      direction : inout;
      capacitance : 0.013406;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL15) {
      direction : inout;
      capacitance : 0.013423;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.013393;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.013393;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB8) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB9) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB10) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB11) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB12) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB13) {
      direction : inout;
      capacitance : 0.013392;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB14) {
      direction : inout;
      capacitance : 0.013393;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB15) {
      direction : inout;
      capacitance : 0.013393;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_32x8) {
    area : 3105.2472;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 75.2511;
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
      value : 75.2511;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021030;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021027;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021023;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021022;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021020;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.021021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.021021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.021024;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.021025;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.021035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.021040;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.020530;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL16) {
      direction : input;
      capacitance : 0.020530;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL17) {
      direction : input;
      capacitance : 0.021040;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL18) {
      direction : input;
      capacitance : 0.021035;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL19) {
      direction : input;
      capacitance : 0.021025;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL20) {
      direction : input;
      capacitance : 0.021024;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL21) {
      direction : input;
      capacitance : 0.021021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL22) {
      direction : input;
      capacitance : 0.021021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL23) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL24) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL25) {
      direction : input;
      capacitance : 0.021018;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL26) {
      direction : input;
      capacitance : 0.021020;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL27) {
      direction : input;
      capacitance : 0.021022;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL28) {
      direction : input;
      capacitance : 0.021023;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL29) {
      direction : input;
      capacitance : 0.021027;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL30) {
      direction : input;
      capacitance : 0.021030;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL31) {
      direction : input;
      capacitance : 0.021036;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.025604;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.025573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.025604;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.025547;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.025546;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.025545;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.025545;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.025545;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.025545;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.025546;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.025547;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (dac_5b) {
    area : 5295.6150;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 524.764;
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
      value : 1.7279;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & !B4";
      value : 552.952;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & !B4";
      value : 553.291;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & !B4";
      value : 553.662;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & !B4";
      value : 554.212;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & !B4";
      value : 554.739;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & !B4";
      value : 555.244;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & !B4";
      value : 555.687;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & !B4";
      value : 556.229;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & !B4";
      value : 556.66;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & !B4";
      value : 557.149;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & !B4";
      value : 557.606;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & !B4";
      value : 558.09;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & !B4";
      value : 558.528;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & !B4";
      value : 558.995;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & !B4";
      value : 559.467;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & B4";
      value : 559.985;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & B4";
      value : 560.392;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & B4";
      value : 560.849;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & B4";
      value : 561.285;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & B4";
      value : 561.765;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & B4";
      value : 562.2;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & B4";
      value : 562.66;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & B4";
      value : 563.123;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & B4";
      value : 563.597;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & B4";
      value : 564.032;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & B4";
      value : 564.492;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & B4";
      value : 564.957;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & B4";
      value : 565.413;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & B4";
      value : 565.882;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & B4";
      value : 566.351;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & B4";
      value : 1.23098;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.013666;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.013707;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.013633;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      capacitance : 0.013613;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B4) {
      direction : input;
      capacitance : 0.013595;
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
