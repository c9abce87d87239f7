/* ff_125_1v98: sram_8x8, sram_16x16, sram_32x8 and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */
/* Runs: make lib on commit 2693a52 */
/* Chosen codes: make leakage on commit abdbea6, through doc/datasheet.rst */
/* Chosen codes: signoff run signoff/sram.toml on commit abdbea6, through doc/datasheet.rst */
/* Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml */
/* DAC pins: the bench lib_dac of signoff/sweep.toml */
/* DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml */
library (eisberg_ff_125_1v98) {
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
  operating_conditions (ff_125_1v98) {
    process : 1;
    temperature : 125;
    voltage : 1.98;
  }
  default_operating_conditions : ff_125_1v98;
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
    cell_leakage_power : 54.7442;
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
      value : 54.7442;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021567;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021558;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021558;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021567;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.007286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.007272;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.007286;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.007267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.007267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.007266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.007266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.007266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.007266;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.007267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.007267;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_16x16) {
    area : 3066.7672;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 153.039;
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
      value : 153.039;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.042658;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.042695;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.042711;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.042653;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.042717;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.042608;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.042635;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.042710;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.042603;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.042636;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.042714;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.042611;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.042644;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.042728;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.042626;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.042691;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.012673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL8) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL9) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL10) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL11) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL12) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL13) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL14) {
      direction : inout;
      capacitance : 0.012656;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL15) {
      direction : inout;
      capacitance : 0.012673;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.012644;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB8) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB9) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB10) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB11) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB12) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB13) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB14) {
      direction : inout;
      capacitance : 0.012643;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB15) {
      direction : inout;
      capacitance : 0.012644;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_32x8) {
    area : 3105.2472;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 150.951;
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
      value : 150.951;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.021602;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.021559;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.021554;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.021554;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.021552;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.021553;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.021553;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.021556;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.021557;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.021567;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.021572;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.021062;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL16) {
      direction : input;
      capacitance : 0.021061;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL17) {
      direction : input;
      capacitance : 0.021572;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL18) {
      direction : input;
      capacitance : 0.021567;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL19) {
      direction : input;
      capacitance : 0.021557;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL20) {
      direction : input;
      capacitance : 0.021556;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL21) {
      direction : input;
      capacitance : 0.021553;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL22) {
      direction : input;
      capacitance : 0.021553;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL23) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL24) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL25) {
      direction : input;
      capacitance : 0.021550;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL26) {
      direction : input;
      capacitance : 0.021552;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL27) {
      direction : input;
      capacitance : 0.021554;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL28) {
      direction : input;
      capacitance : 0.021554;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL29) {
      direction : input;
      capacitance : 0.021559;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL30) {
      direction : input;
      capacitance : 0.021561;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL31) {
      direction : input;
      capacitance : 0.021567;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.024130;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.024099;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.024130;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.024074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.024073;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.024072;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.024072;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.024072;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.024072;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.024073;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.024074;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (dac_5b) {
    area : 5295.6150;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 594.131;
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
      value : 2.06027;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & !B4";
      value : 626.95;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & !B4";
      value : 627.296;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & !B4";
      value : 627.614;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & !B4";
      value : 628.224;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & !B4";
      value : 628.701;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & !B4";
      value : 629.203;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & !B4";
      value : 629.633;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & !B4";
      value : 630.247;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & !B4";
      value : 630.624;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & !B4";
      value : 631.12;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & !B4";
      value : 631.557;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & !B4";
      value : 632.062;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & !B4";
      value : 632.48;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & !B4";
      value : 632.95;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & !B4";
      value : 633.448;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & B4";
      value : 634.014;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & B4";
      value : 634.366;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & B4";
      value : 634.821;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & B4";
      value : 635.242;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & B4";
      value : 635.74;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & B4";
      value : 636.153;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & B4";
      value : 636.617;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & B4";
      value : 637.096;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & B4";
      value : 637.572;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & B4";
      value : 637.986;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & B4";
      value : 638.444;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & B4";
      value : 638.932;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & B4";
      value : 639.373;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & B4";
      value : 639.857;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & B4";
      value : 640.334;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & B4";
      value : 1.46325;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.014616;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.015162;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.014820;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      capacitance : 0.014949;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B4) {
      direction : input;
      capacitance : 0.014795;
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
