# sram_8x8, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 1 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sram_8x8
  CLASS BLOCK ;
  FOREIGN sram_8x8 0.000 0.000 ;
  ORIGIN 0.000 1.145 ;
  SIZE 69.360 BY 16.310 ;
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 2.810 8.570 3.130 ;
        RECT 60.790 2.810 61.050 3.130 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 4.510 8.570 4.830 ;
        RECT 60.790 4.510 61.050 4.830 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 5.050 8.570 5.370 ;
        RECT 60.790 5.050 61.050 5.370 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 6.750 8.570 7.070 ;
        RECT 60.790 6.750 61.050 7.070 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 7.290 8.570 7.610 ;
        RECT 60.790 7.290 61.050 7.610 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 8.990 8.570 9.310 ;
        RECT 60.790 8.990 61.050 9.310 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 9.530 8.570 9.850 ;
        RECT 60.790 9.530 61.050 9.850 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 11.230 8.570 11.550 ;
        RECT 60.790 11.230 61.050 11.550 ;
    END
  END WL7
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.310 0.000 9.570 14.360 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.790 0.000 21.050 14.360 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.310 0.000 22.570 14.360 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.790 0.000 34.050 14.360 ;
    END
  END BL3
  PIN BL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.310 0.000 35.570 14.360 ;
    END
  END BL4
  PIN BL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.790 0.000 47.050 14.360 ;
    END
  END BL5
  PIN BL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.310 0.000 48.570 14.360 ;
    END
  END BL6
  PIN BL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.790 0.000 60.050 14.360 ;
    END
  END BL7
  PIN BLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.290 0.000 14.550 14.360 ;
    END
  END BLB0
  PIN BLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.810 0.000 16.070 14.360 ;
    END
  END BLB1
  PIN BLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.290 0.000 27.550 14.360 ;
    END
  END BLB2
  PIN BLB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.810 0.000 29.070 14.360 ;
    END
  END BLB3
  PIN BLB4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.290 0.000 40.550 14.360 ;
    END
  END BLB4
  PIN BLB5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.810 0.000 42.070 14.360 ;
    END
  END BLB5
  PIN BLB6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.290 0.000 53.550 14.360 ;
    END
  END BLB6
  PIN BLB7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.810 0.000 55.070 14.360 ;
    END
  END BLB7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.870 0.000 1.130 14.360 ;
        RECT 4.820 0.000 5.080 14.360 ;
        RECT 11.800 0.000 12.060 14.360 ;
        RECT 18.300 0.000 18.560 14.360 ;
        RECT 24.800 0.000 25.060 14.360 ;
        RECT 31.300 0.000 31.560 14.360 ;
        RECT 37.800 0.000 38.060 14.360 ;
        RECT 44.300 0.000 44.560 14.360 ;
        RECT 50.800 0.000 51.060 14.360 ;
        RECT 57.300 0.000 57.560 14.360 ;
        RECT 64.280 0.000 64.540 14.360 ;
        RECT 68.230 0.000 68.490 14.360 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 1.570 0.000 1.830 14.360 ;
        RECT 8.070 0.000 8.330 14.360 ;
        RECT 8.550 0.000 8.810 14.360 ;
        RECT 15.050 0.000 15.310 14.360 ;
        RECT 21.550 0.000 21.810 14.360 ;
        RECT 28.050 0.000 28.310 14.360 ;
        RECT 34.550 0.000 34.810 14.360 ;
        RECT 41.050 0.000 41.310 14.360 ;
        RECT 47.550 0.000 47.810 14.360 ;
        RECT 54.050 0.000 54.310 14.360 ;
        RECT 60.550 0.000 60.810 14.360 ;
        RECT 61.030 0.000 61.290 14.360 ;
        RECT 67.530 0.000 67.790 14.360 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.470 0.000 0.730 14.360 ;
        RECT 68.630 0.000 68.890 14.360 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.000 0.330 14.360 ;
        RECT 69.030 0.000 69.290 14.360 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.435 0.535 68.925 0.875 ;
      RECT 0.035 0.875 69.325 1.045 ;
      RECT 0.775 1.045 2.625 1.665 ;
      RECT 3.640 1.045 5.725 2.125 ;
      RECT 7.275 1.045 9.605 2.125 ;
      RECT 10.620 1.045 12.705 2.125 ;
      RECT 14.255 1.045 15.775 1.665 ;
      RECT 15.775 1.045 16.105 2.125 ;
      RECT 17.655 1.045 19.740 2.125 ;
      RECT 20.755 1.045 22.275 1.665 ;
      RECT 22.275 1.045 22.605 2.125 ;
      RECT 23.620 1.045 25.705 2.125 ;
      RECT 27.255 1.045 28.775 1.665 ;
      RECT 28.775 1.045 29.105 2.125 ;
      RECT 30.655 1.045 32.740 2.125 ;
      RECT 33.755 1.045 35.275 1.665 ;
      RECT 35.275 1.045 35.605 2.125 ;
      RECT 36.620 1.045 38.705 2.125 ;
      RECT 40.255 1.045 41.775 1.665 ;
      RECT 41.775 1.045 42.105 2.125 ;
      RECT 43.655 1.045 45.740 2.125 ;
      RECT 46.755 1.045 48.275 1.665 ;
      RECT 48.275 1.045 48.605 2.125 ;
      RECT 49.620 1.045 51.705 2.125 ;
      RECT 53.255 1.045 54.775 1.665 ;
      RECT 54.775 1.045 55.105 2.125 ;
      RECT 56.655 1.045 58.740 2.125 ;
      RECT 59.755 1.045 62.085 2.125 ;
      RECT 63.635 1.045 65.720 2.125 ;
      RECT 66.735 1.045 68.585 1.665 ;
      RECT 1.465 1.665 2.625 2.125 ;
      RECT 14.255 1.665 14.585 3.735 ;
      RECT 20.755 1.665 21.085 3.735 ;
      RECT 27.255 1.665 27.585 3.735 ;
      RECT 33.755 1.665 34.085 3.735 ;
      RECT 40.255 1.665 40.585 3.735 ;
      RECT 46.755 1.665 47.085 3.735 ;
      RECT 53.255 1.665 53.585 3.735 ;
      RECT 66.735 1.665 67.895 12.695 ;
      RECT 1.465 2.125 14.255 3.275 ;
      RECT 15.775 2.125 20.755 3.275 ;
      RECT 22.275 2.125 27.255 3.275 ;
      RECT 28.775 2.125 33.755 3.275 ;
      RECT 35.275 2.125 40.255 3.275 ;
      RECT 41.775 2.125 46.755 3.275 ;
      RECT 48.275 2.125 53.255 3.275 ;
      RECT 54.775 2.125 66.735 3.275 ;
      RECT 1.465 3.275 2.625 4.365 ;
      RECT 3.640 3.275 5.725 4.365 ;
      RECT 7.275 3.275 9.605 4.365 ;
      RECT 10.620 3.275 12.705 4.365 ;
      RECT 15.775 3.275 16.105 4.365 ;
      RECT 17.655 3.275 19.740 4.365 ;
      RECT 22.275 3.275 22.605 4.365 ;
      RECT 23.620 3.275 25.705 4.365 ;
      RECT 28.775 3.275 29.105 4.365 ;
      RECT 30.655 3.275 32.740 4.365 ;
      RECT 35.275 3.275 35.605 4.365 ;
      RECT 36.620 3.275 38.705 4.365 ;
      RECT 41.775 3.275 42.105 4.365 ;
      RECT 43.655 3.275 45.740 4.365 ;
      RECT 48.275 3.275 48.605 4.365 ;
      RECT 49.620 3.275 51.705 4.365 ;
      RECT 54.775 3.275 55.105 4.365 ;
      RECT 56.655 3.275 58.740 4.365 ;
      RECT 59.755 3.275 62.085 4.365 ;
      RECT 63.635 3.275 65.720 4.365 ;
      RECT 0.775 3.735 1.465 3.905 ;
      RECT 14.255 3.735 15.775 3.905 ;
      RECT 20.755 3.735 22.275 3.905 ;
      RECT 27.255 3.735 28.775 3.905 ;
      RECT 33.755 3.735 35.275 3.905 ;
      RECT 40.255 3.735 41.775 3.905 ;
      RECT 46.755 3.735 48.275 3.905 ;
      RECT 53.255 3.735 54.775 3.905 ;
      RECT 67.895 3.735 68.585 3.905 ;
      RECT 14.255 3.905 14.585 5.975 ;
      RECT 20.755 3.905 21.085 5.975 ;
      RECT 27.255 3.905 27.585 5.975 ;
      RECT 33.755 3.905 34.085 5.975 ;
      RECT 40.255 3.905 40.585 5.975 ;
      RECT 46.755 3.905 47.085 5.975 ;
      RECT 53.255 3.905 53.585 5.975 ;
      RECT 1.465 4.365 14.255 5.515 ;
      RECT 15.775 4.365 20.755 5.515 ;
      RECT 22.275 4.365 27.255 5.515 ;
      RECT 28.775 4.365 33.755 5.515 ;
      RECT 35.275 4.365 40.255 5.515 ;
      RECT 41.775 4.365 46.755 5.515 ;
      RECT 48.275 4.365 53.255 5.515 ;
      RECT 54.775 4.365 66.735 5.515 ;
      RECT 1.465 5.515 2.625 6.605 ;
      RECT 3.640 5.515 5.725 6.605 ;
      RECT 7.275 5.515 9.605 6.605 ;
      RECT 10.620 5.515 12.705 6.605 ;
      RECT 15.775 5.515 16.105 6.605 ;
      RECT 17.655 5.515 19.740 6.605 ;
      RECT 22.275 5.515 22.605 6.605 ;
      RECT 23.620 5.515 25.705 6.605 ;
      RECT 28.775 5.515 29.105 6.605 ;
      RECT 30.655 5.515 32.740 6.605 ;
      RECT 35.275 5.515 35.605 6.605 ;
      RECT 36.620 5.515 38.705 6.605 ;
      RECT 41.775 5.515 42.105 6.605 ;
      RECT 43.655 5.515 45.740 6.605 ;
      RECT 48.275 5.515 48.605 6.605 ;
      RECT 49.620 5.515 51.705 6.605 ;
      RECT 54.775 5.515 55.105 6.605 ;
      RECT 56.655 5.515 58.740 6.605 ;
      RECT 59.755 5.515 62.085 6.605 ;
      RECT 63.635 5.515 65.720 6.605 ;
      RECT 0.775 5.975 1.465 6.145 ;
      RECT 14.255 5.975 15.775 6.145 ;
      RECT 20.755 5.975 22.275 6.145 ;
      RECT 27.255 5.975 28.775 6.145 ;
      RECT 33.755 5.975 35.275 6.145 ;
      RECT 40.255 5.975 41.775 6.145 ;
      RECT 46.755 5.975 48.275 6.145 ;
      RECT 53.255 5.975 54.775 6.145 ;
      RECT 67.895 5.975 68.585 6.145 ;
      RECT 14.255 6.145 14.585 8.215 ;
      RECT 20.755 6.145 21.085 8.215 ;
      RECT 27.255 6.145 27.585 8.215 ;
      RECT 33.755 6.145 34.085 8.215 ;
      RECT 40.255 6.145 40.585 8.215 ;
      RECT 46.755 6.145 47.085 8.215 ;
      RECT 53.255 6.145 53.585 8.215 ;
      RECT 1.465 6.605 14.255 7.755 ;
      RECT 15.775 6.605 20.755 7.755 ;
      RECT 22.275 6.605 27.255 7.755 ;
      RECT 28.775 6.605 33.755 7.755 ;
      RECT 35.275 6.605 40.255 7.755 ;
      RECT 41.775 6.605 46.755 7.755 ;
      RECT 48.275 6.605 53.255 7.755 ;
      RECT 54.775 6.605 66.735 7.755 ;
      RECT 1.465 7.755 2.625 8.845 ;
      RECT 3.640 7.755 5.725 8.845 ;
      RECT 7.275 7.755 9.605 8.845 ;
      RECT 10.620 7.755 12.705 8.845 ;
      RECT 15.775 7.755 16.105 8.845 ;
      RECT 17.655 7.755 19.740 8.845 ;
      RECT 22.275 7.755 22.605 8.845 ;
      RECT 23.620 7.755 25.705 8.845 ;
      RECT 28.775 7.755 29.105 8.845 ;
      RECT 30.655 7.755 32.740 8.845 ;
      RECT 35.275 7.755 35.605 8.845 ;
      RECT 36.620 7.755 38.705 8.845 ;
      RECT 41.775 7.755 42.105 8.845 ;
      RECT 43.655 7.755 45.740 8.845 ;
      RECT 48.275 7.755 48.605 8.845 ;
      RECT 49.620 7.755 51.705 8.845 ;
      RECT 54.775 7.755 55.105 8.845 ;
      RECT 56.655 7.755 58.740 8.845 ;
      RECT 59.755 7.755 62.085 8.845 ;
      RECT 63.635 7.755 65.720 8.845 ;
      RECT 0.775 8.215 1.465 8.385 ;
      RECT 14.255 8.215 15.775 8.385 ;
      RECT 20.755 8.215 22.275 8.385 ;
      RECT 27.255 8.215 28.775 8.385 ;
      RECT 33.755 8.215 35.275 8.385 ;
      RECT 40.255 8.215 41.775 8.385 ;
      RECT 46.755 8.215 48.275 8.385 ;
      RECT 53.255 8.215 54.775 8.385 ;
      RECT 67.895 8.215 68.585 8.385 ;
      RECT 14.255 8.385 14.585 10.455 ;
      RECT 20.755 8.385 21.085 10.455 ;
      RECT 27.255 8.385 27.585 10.455 ;
      RECT 33.755 8.385 34.085 10.455 ;
      RECT 40.255 8.385 40.585 10.455 ;
      RECT 46.755 8.385 47.085 10.455 ;
      RECT 53.255 8.385 53.585 10.455 ;
      RECT 1.465 8.845 14.255 9.995 ;
      RECT 15.775 8.845 20.755 9.995 ;
      RECT 22.275 8.845 27.255 9.995 ;
      RECT 28.775 8.845 33.755 9.995 ;
      RECT 35.275 8.845 40.255 9.995 ;
      RECT 41.775 8.845 46.755 9.995 ;
      RECT 48.275 8.845 53.255 9.995 ;
      RECT 54.775 8.845 66.735 9.995 ;
      RECT 1.465 9.995 2.625 11.085 ;
      RECT 3.640 9.995 5.725 11.085 ;
      RECT 7.275 9.995 9.605 11.085 ;
      RECT 10.620 9.995 12.705 11.085 ;
      RECT 15.775 9.995 16.105 11.085 ;
      RECT 17.655 9.995 19.740 11.085 ;
      RECT 22.275 9.995 22.605 11.085 ;
      RECT 23.620 9.995 25.705 11.085 ;
      RECT 28.775 9.995 29.105 11.085 ;
      RECT 30.655 9.995 32.740 11.085 ;
      RECT 35.275 9.995 35.605 11.085 ;
      RECT 36.620 9.995 38.705 11.085 ;
      RECT 41.775 9.995 42.105 11.085 ;
      RECT 43.655 9.995 45.740 11.085 ;
      RECT 48.275 9.995 48.605 11.085 ;
      RECT 49.620 9.995 51.705 11.085 ;
      RECT 54.775 9.995 55.105 11.085 ;
      RECT 56.655 9.995 58.740 11.085 ;
      RECT 59.755 9.995 62.085 11.085 ;
      RECT 63.635 9.995 65.720 11.085 ;
      RECT 0.775 10.455 1.465 10.625 ;
      RECT 14.255 10.455 15.775 10.625 ;
      RECT 20.755 10.455 22.275 10.625 ;
      RECT 27.255 10.455 28.775 10.625 ;
      RECT 33.755 10.455 35.275 10.625 ;
      RECT 40.255 10.455 41.775 10.625 ;
      RECT 46.755 10.455 48.275 10.625 ;
      RECT 53.255 10.455 54.775 10.625 ;
      RECT 67.895 10.455 68.585 10.625 ;
      RECT 14.255 10.625 14.585 12.695 ;
      RECT 20.755 10.625 21.085 12.695 ;
      RECT 27.255 10.625 27.585 12.695 ;
      RECT 33.755 10.625 34.085 12.695 ;
      RECT 40.255 10.625 40.585 12.695 ;
      RECT 46.755 10.625 47.085 12.695 ;
      RECT 53.255 10.625 53.585 12.695 ;
      RECT 1.465 11.085 14.255 12.235 ;
      RECT 15.775 11.085 20.755 12.235 ;
      RECT 22.275 11.085 27.255 12.235 ;
      RECT 28.775 11.085 33.755 12.235 ;
      RECT 35.275 11.085 40.255 12.235 ;
      RECT 41.775 11.085 46.755 12.235 ;
      RECT 48.275 11.085 53.255 12.235 ;
      RECT 54.775 11.085 66.735 12.235 ;
      RECT 1.465 12.235 2.625 12.695 ;
      RECT 3.640 12.235 5.725 13.315 ;
      RECT 7.275 12.235 9.605 13.315 ;
      RECT 10.620 12.235 12.705 13.315 ;
      RECT 15.775 12.235 16.105 13.315 ;
      RECT 17.655 12.235 19.740 13.315 ;
      RECT 22.275 12.235 22.605 13.315 ;
      RECT 23.620 12.235 25.705 13.315 ;
      RECT 28.775 12.235 29.105 13.315 ;
      RECT 30.655 12.235 32.740 13.315 ;
      RECT 35.275 12.235 35.605 13.315 ;
      RECT 36.620 12.235 38.705 13.315 ;
      RECT 41.775 12.235 42.105 13.315 ;
      RECT 43.655 12.235 45.740 13.315 ;
      RECT 48.275 12.235 48.605 13.315 ;
      RECT 49.620 12.235 51.705 13.315 ;
      RECT 54.775 12.235 55.105 13.315 ;
      RECT 56.655 12.235 58.740 13.315 ;
      RECT 59.755 12.235 62.085 13.315 ;
      RECT 63.635 12.235 65.720 13.315 ;
      RECT 0.775 12.695 2.625 13.315 ;
      RECT 14.255 12.695 15.775 13.315 ;
      RECT 20.755 12.695 22.275 13.315 ;
      RECT 27.255 12.695 28.775 13.315 ;
      RECT 33.755 12.695 35.275 13.315 ;
      RECT 40.255 12.695 41.775 13.315 ;
      RECT 46.755 12.695 48.275 13.315 ;
      RECT 53.255 12.695 54.775 13.315 ;
      RECT 66.735 12.695 68.585 13.315 ;
      RECT 0.435 13.315 68.925 13.655 ;
      RECT 0.035 13.655 69.325 13.825 ;
    LAYER met1 ;
      RECT 1.540 0.300 1.860 0.315 ;
      RECT 8.040 0.300 8.840 0.315 ;
      RECT 15.020 0.300 15.340 0.315 ;
      RECT 21.520 0.300 21.840 0.315 ;
      RECT 28.020 0.300 28.340 0.315 ;
      RECT 34.520 0.300 34.840 0.315 ;
      RECT 41.020 0.300 41.340 0.315 ;
      RECT 47.520 0.300 47.840 0.315 ;
      RECT 54.020 0.300 54.340 0.315 ;
      RECT 60.520 0.300 61.320 0.315 ;
      RECT 67.500 0.300 67.820 0.460 ;
      RECT 1.540 0.315 67.500 0.460 ;
      RECT 0.470 0.460 68.890 0.800 ;
      RECT 0.070 0.800 69.290 1.120 ;
      RECT 0.840 1.120 67.530 1.265 ;
      RECT 67.530 1.120 67.790 1.740 ;
      RECT 67.790 1.120 68.520 1.280 ;
      RECT 0.840 1.265 1.830 1.280 ;
      RECT 3.695 1.265 5.675 13.095 ;
      RECT 8.070 1.265 8.810 1.740 ;
      RECT 10.675 1.265 12.655 13.095 ;
      RECT 15.050 1.265 15.310 1.740 ;
      RECT 17.705 1.265 19.685 13.095 ;
      RECT 21.550 1.265 21.810 1.740 ;
      RECT 23.675 1.265 25.655 13.095 ;
      RECT 28.050 1.265 28.310 1.740 ;
      RECT 30.705 1.265 32.685 13.095 ;
      RECT 34.550 1.265 34.810 1.740 ;
      RECT 36.675 1.265 38.655 13.095 ;
      RECT 41.050 1.265 41.310 1.740 ;
      RECT 43.705 1.265 45.685 13.095 ;
      RECT 47.550 1.265 47.810 1.740 ;
      RECT 49.675 1.265 51.655 13.095 ;
      RECT 54.050 1.265 54.310 1.740 ;
      RECT 56.705 1.265 58.685 13.095 ;
      RECT 60.550 1.265 61.290 1.740 ;
      RECT 63.685 1.265 65.665 13.095 ;
      RECT 1.570 1.280 1.830 1.740 ;
      RECT 9.310 2.540 9.570 2.860 ;
      RECT 14.290 2.540 14.550 2.860 ;
      RECT 15.810 2.540 16.070 2.860 ;
      RECT 20.790 2.540 21.050 2.860 ;
      RECT 22.310 2.540 22.570 2.860 ;
      RECT 27.290 2.540 27.550 2.860 ;
      RECT 28.810 2.540 29.070 2.860 ;
      RECT 33.790 2.540 34.050 2.860 ;
      RECT 35.310 2.540 35.570 2.860 ;
      RECT 40.290 2.540 40.550 2.860 ;
      RECT 41.810 2.540 42.070 2.860 ;
      RECT 46.790 2.540 47.050 2.860 ;
      RECT 48.310 2.540 48.570 2.860 ;
      RECT 53.290 2.540 53.550 2.860 ;
      RECT 54.810 2.540 55.070 2.860 ;
      RECT 59.790 2.540 60.050 2.860 ;
      RECT 1.570 3.660 1.830 3.980 ;
      RECT 8.070 3.660 8.810 3.980 ;
      RECT 15.050 3.660 15.310 3.980 ;
      RECT 21.550 3.660 21.810 3.980 ;
      RECT 28.050 3.660 28.310 3.980 ;
      RECT 34.550 3.660 34.810 3.980 ;
      RECT 41.050 3.660 41.310 3.980 ;
      RECT 47.550 3.660 47.810 3.980 ;
      RECT 54.050 3.660 54.310 3.980 ;
      RECT 60.550 3.660 61.290 3.980 ;
      RECT 67.530 3.660 67.790 3.980 ;
      RECT 9.310 4.780 9.570 5.100 ;
      RECT 14.290 4.780 14.550 5.100 ;
      RECT 15.810 4.780 16.070 5.100 ;
      RECT 20.790 4.780 21.050 5.100 ;
      RECT 22.310 4.780 22.570 5.100 ;
      RECT 27.290 4.780 27.550 5.100 ;
      RECT 28.810 4.780 29.070 5.100 ;
      RECT 33.790 4.780 34.050 5.100 ;
      RECT 35.310 4.780 35.570 5.100 ;
      RECT 40.290 4.780 40.550 5.100 ;
      RECT 41.810 4.780 42.070 5.100 ;
      RECT 46.790 4.780 47.050 5.100 ;
      RECT 48.310 4.780 48.570 5.100 ;
      RECT 53.290 4.780 53.550 5.100 ;
      RECT 54.810 4.780 55.070 5.100 ;
      RECT 59.790 4.780 60.050 5.100 ;
      RECT 1.570 5.900 1.830 6.220 ;
      RECT 8.070 5.900 8.810 6.220 ;
      RECT 15.050 5.900 15.310 6.220 ;
      RECT 21.550 5.900 21.810 6.220 ;
      RECT 28.050 5.900 28.310 6.220 ;
      RECT 34.550 5.900 34.810 6.220 ;
      RECT 41.050 5.900 41.310 6.220 ;
      RECT 47.550 5.900 47.810 6.220 ;
      RECT 54.050 5.900 54.310 6.220 ;
      RECT 60.550 5.900 61.290 6.220 ;
      RECT 67.530 5.900 67.790 6.220 ;
      RECT 9.310 7.020 9.570 7.340 ;
      RECT 14.290 7.020 14.550 7.340 ;
      RECT 15.810 7.020 16.070 7.340 ;
      RECT 20.790 7.020 21.050 7.340 ;
      RECT 22.310 7.020 22.570 7.340 ;
      RECT 27.290 7.020 27.550 7.340 ;
      RECT 28.810 7.020 29.070 7.340 ;
      RECT 33.790 7.020 34.050 7.340 ;
      RECT 35.310 7.020 35.570 7.340 ;
      RECT 40.290 7.020 40.550 7.340 ;
      RECT 41.810 7.020 42.070 7.340 ;
      RECT 46.790 7.020 47.050 7.340 ;
      RECT 48.310 7.020 48.570 7.340 ;
      RECT 53.290 7.020 53.550 7.340 ;
      RECT 54.810 7.020 55.070 7.340 ;
      RECT 59.790 7.020 60.050 7.340 ;
      RECT 1.570 8.140 1.830 8.460 ;
      RECT 8.070 8.140 8.810 8.460 ;
      RECT 15.050 8.140 15.310 8.460 ;
      RECT 21.550 8.140 21.810 8.460 ;
      RECT 28.050 8.140 28.310 8.460 ;
      RECT 34.550 8.140 34.810 8.460 ;
      RECT 41.050 8.140 41.310 8.460 ;
      RECT 47.550 8.140 47.810 8.460 ;
      RECT 54.050 8.140 54.310 8.460 ;
      RECT 60.550 8.140 61.290 8.460 ;
      RECT 67.530 8.140 67.790 8.460 ;
      RECT 9.310 9.260 9.570 9.580 ;
      RECT 14.290 9.260 14.550 9.580 ;
      RECT 15.810 9.260 16.070 9.580 ;
      RECT 20.790 9.260 21.050 9.580 ;
      RECT 22.310 9.260 22.570 9.580 ;
      RECT 27.290 9.260 27.550 9.580 ;
      RECT 28.810 9.260 29.070 9.580 ;
      RECT 33.790 9.260 34.050 9.580 ;
      RECT 35.310 9.260 35.570 9.580 ;
      RECT 40.290 9.260 40.550 9.580 ;
      RECT 41.810 9.260 42.070 9.580 ;
      RECT 46.790 9.260 47.050 9.580 ;
      RECT 48.310 9.260 48.570 9.580 ;
      RECT 53.290 9.260 53.550 9.580 ;
      RECT 54.810 9.260 55.070 9.580 ;
      RECT 59.790 9.260 60.050 9.580 ;
      RECT 1.570 10.380 1.830 10.700 ;
      RECT 8.070 10.380 8.810 10.700 ;
      RECT 15.050 10.380 15.310 10.700 ;
      RECT 21.550 10.380 21.810 10.700 ;
      RECT 28.050 10.380 28.310 10.700 ;
      RECT 34.550 10.380 34.810 10.700 ;
      RECT 41.050 10.380 41.310 10.700 ;
      RECT 47.550 10.380 47.810 10.700 ;
      RECT 54.050 10.380 54.310 10.700 ;
      RECT 60.550 10.380 61.290 10.700 ;
      RECT 67.530 10.380 67.790 10.700 ;
      RECT 9.310 11.500 9.570 11.820 ;
      RECT 14.290 11.500 14.550 11.820 ;
      RECT 15.810 11.500 16.070 11.820 ;
      RECT 20.790 11.500 21.050 11.820 ;
      RECT 22.310 11.500 22.570 11.820 ;
      RECT 27.290 11.500 27.550 11.820 ;
      RECT 28.810 11.500 29.070 11.820 ;
      RECT 33.790 11.500 34.050 11.820 ;
      RECT 35.310 11.500 35.570 11.820 ;
      RECT 40.290 11.500 40.550 11.820 ;
      RECT 41.810 11.500 42.070 11.820 ;
      RECT 46.790 11.500 47.050 11.820 ;
      RECT 48.310 11.500 48.570 11.820 ;
      RECT 53.290 11.500 53.550 11.820 ;
      RECT 54.810 11.500 55.070 11.820 ;
      RECT 59.790 11.500 60.050 11.820 ;
      RECT 1.570 12.620 1.830 13.080 ;
      RECT 8.070 12.620 8.810 13.080 ;
      RECT 15.050 12.620 15.310 13.080 ;
      RECT 21.550 12.620 21.810 13.080 ;
      RECT 28.050 12.620 28.310 13.080 ;
      RECT 34.550 12.620 34.810 13.080 ;
      RECT 41.050 12.620 41.310 13.080 ;
      RECT 47.550 12.620 47.810 13.080 ;
      RECT 54.050 12.620 54.310 13.080 ;
      RECT 60.550 12.620 61.290 13.080 ;
      RECT 67.530 12.620 67.790 13.080 ;
      RECT 1.540 13.080 1.860 13.095 ;
      RECT 8.040 13.080 8.840 13.095 ;
      RECT 15.020 13.080 15.340 13.095 ;
      RECT 21.520 13.080 21.840 13.095 ;
      RECT 28.020 13.080 28.340 13.095 ;
      RECT 34.520 13.080 34.840 13.095 ;
      RECT 41.020 13.080 41.340 13.095 ;
      RECT 47.520 13.080 47.840 13.095 ;
      RECT 54.020 13.080 54.340 13.095 ;
      RECT 60.520 13.080 61.320 13.095 ;
      RECT 67.500 13.080 67.820 13.240 ;
      RECT 1.540 13.095 67.500 13.240 ;
      RECT 0.470 13.240 68.890 13.580 ;
      RECT 0.070 13.580 69.290 13.900 ;
      RECT 0.840 13.900 68.200 14.045 ;
      RECT 68.200 13.900 68.520 14.060 ;
      RECT 0.840 14.045 1.160 14.060 ;
      RECT 4.790 14.045 5.110 14.060 ;
      RECT 11.770 14.045 12.090 14.060 ;
      RECT 18.270 14.045 18.590 14.060 ;
      RECT 24.770 14.045 25.090 14.060 ;
      RECT 31.270 14.045 31.590 14.060 ;
      RECT 37.770 14.045 38.090 14.060 ;
      RECT 44.270 14.045 44.590 14.060 ;
      RECT 50.770 14.045 51.090 14.060 ;
      RECT 57.270 14.045 57.590 14.060 ;
      RECT 64.250 14.045 64.570 14.060 ;
  END
END sram_8x8

END LIBRARY
