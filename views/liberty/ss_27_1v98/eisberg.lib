/* ss_27_1v98: sram_8x8, sram_16x16, sram_32x8 and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */
/* Runs: make lib on commit 2693a52 */
/* Chosen codes: make leakage on commit abdbea6, through doc/datasheet.rst */
/* Chosen codes: signoff run signoff/sram.toml on commit abdbea6, through doc/datasheet.rst */
/* Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml */
/* DAC pins: the bench lib_dac of signoff/sweep.toml */
/* DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml */
library (eisberg_ss_27_1v98) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.98;
  voltage_map (VDD, 1.98);
  voltage_map (VSS, 0);
  voltage_map (VNW, 1.98);
  voltage_map (VPW, -0.6);
  voltage_map (VNEG, -0.6);
  operating_conditions (ss_27_1v98) {
    process : 1;
    temperature : 27;
    voltage : 1.98;
  }
  default_operating_conditions : ss_27_1v98;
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
    cell_leakage_power : 1.08698;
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
      value : 1.08698;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.020925;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.020919;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.020919;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.020916;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.020916;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.020919;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.020919;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.020925;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.007859;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.007845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.007859;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.007837;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.007837;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.007836;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.007836;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.007836;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.007836;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.007837;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.007837;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_16x16) {
    area : 3066.7672;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 3.51955;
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
      value : 3.51955;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.041373;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.041508;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.041542;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.041435;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.041562;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.041323;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.041404;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.041555;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.041318;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.041404;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.041559;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.041326;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.041413;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.041573;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.041341;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.041459;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.013703;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL8) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL9) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL10) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL11) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL12) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL13) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL14) {
      direction : inout;
      capacitance : 0.013686;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL15) {
      direction : inout;
      capacitance : 0.013703;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.013671;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.013671;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB8) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB9) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB10) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB11) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB12) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB13) {
      direction : inout;
      capacitance : 0.013670;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB14) {
      direction : inout;
      capacitance : 0.013671;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB15) {
      direction : inout;
      capacitance : 0.013671;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (sram_32x8) {
    area : 3105.2472;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 3.69681;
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
      value : 3.69681;
    }
    pin (WL0) {
      direction : input;
      capacitance : 0.020969;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL1) {
      direction : input;
      capacitance : 0.020932;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL2) {
      direction : input;
      capacitance : 0.020916;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL3) {
      direction : input;
      capacitance : 0.020912;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL4) {
      direction : input;
      capacitance : 0.020911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL5) {
      direction : input;
      capacitance : 0.020910;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL6) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL7) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL8) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL9) {
      direction : input;
      capacitance : 0.020910;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL10) {
      direction : input;
      capacitance : 0.020911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL11) {
      direction : input;
      capacitance : 0.020913;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL12) {
      direction : input;
      capacitance : 0.020914;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL13) {
      direction : input;
      capacitance : 0.020924;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL14) {
      direction : input;
      capacitance : 0.020930;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL15) {
      direction : input;
      capacitance : 0.020419;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL16) {
      direction : input;
      capacitance : 0.020419;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL17) {
      direction : input;
      capacitance : 0.020930;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL18) {
      direction : input;
      capacitance : 0.020924;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL19) {
      direction : input;
      capacitance : 0.020914;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL20) {
      direction : input;
      capacitance : 0.020913;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL21) {
      direction : input;
      capacitance : 0.020911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL22) {
      direction : input;
      capacitance : 0.020910;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL23) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL24) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL25) {
      direction : input;
      capacitance : 0.020907;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL26) {
      direction : input;
      capacitance : 0.020910;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL27) {
      direction : input;
      capacitance : 0.020911;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL28) {
      direction : input;
      capacitance : 0.020912;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL29) {
      direction : input;
      capacitance : 0.020916;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL30) {
      direction : input;
      capacitance : 0.020919;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (WL31) {
      direction : input;
      capacitance : 0.020925;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL0) {
      direction : inout;
      capacitance : 0.026164;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL1) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL2) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL3) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL4) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL5) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL6) {
      direction : inout;
      capacitance : 0.026133;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BL7) {
      direction : inout;
      capacitance : 0.026164;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB0) {
      direction : inout;
      capacitance : 0.026106;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB1) {
      direction : inout;
      capacitance : 0.026105;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB2) {
      direction : inout;
      capacitance : 0.026104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB3) {
      direction : inout;
      capacitance : 0.026104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB4) {
      direction : inout;
      capacitance : 0.026104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB5) {
      direction : inout;
      capacitance : 0.026104;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB6) {
      direction : inout;
      capacitance : 0.026105;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (BLB7) {
      direction : inout;
      capacitance : 0.026106;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
  cell (dac_5b) {
    area : 5295.6150;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 497.136;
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
      value : 0.001872;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & !B4";
      value : 530.273;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & !B4";
      value : 530.273;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & !B4";
      value : 530.275;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & !B4";
      value : 530.273;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & !B4";
      value : 530.276;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & !B4";
      value : 530.276;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & !B4";
      value : 530.278;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & !B4";
      value : 530.273;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & !B4";
      value : 530.276;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & !B4";
      value : 530.276;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & !B4";
      value : 530.279;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & !B4";
      value : 530.276;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & !B4";
      value : 530.279;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & !B4";
      value : 530.279;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & !B4";
      value : 530.282;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & !B3 & B4";
      value : 530.275;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & !B3 & B4";
      value : 530.277;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & !B3 & B4";
      value : 530.277;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & !B3 & B4";
      value : 530.279;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & !B3 & B4";
      value : 530.277;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & !B3 & B4";
      value : 530.28;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & !B3 & B4";
      value : 530.28;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & !B3 & B4";
      value : 530.283;
    }
    leakage_power () {
      when : "!B0 & !B1 & !B2 & B3 & B4";
      value : 530.278;
    }
    leakage_power () {
      when : "B0 & !B1 & !B2 & B3 & B4";
      value : 530.28;
    }
    leakage_power () {
      when : "!B0 & B1 & !B2 & B3 & B4";
      value : 530.281;
    }
    leakage_power () {
      when : "B0 & B1 & !B2 & B3 & B4";
      value : 530.283;
    }
    leakage_power () {
      when : "!B0 & !B1 & B2 & B3 & B4";
      value : 530.281;
    }
    leakage_power () {
      when : "B0 & !B1 & B2 & B3 & B4";
      value : 530.284;
    }
    leakage_power () {
      when : "!B0 & B1 & B2 & B3 & B4";
      value : 530.284;
    }
    leakage_power () {
      when : "B0 & B1 & B2 & B3 & B4";
      value : 0.0142554;
    }
    pin (B0) {
      direction : input;
      capacitance : 0.013504;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.013799;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B2) {
      direction : input;
      capacitance : 0.013782;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B3) {
      direction : input;
      capacitance : 0.013764;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (B4) {
      direction : input;
      capacitance : 0.013762;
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
