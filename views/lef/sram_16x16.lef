# sram_16x16, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 2 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sram_16x16
  CLASS BLOCK ;
  FOREIGN sram_16x16 0.000 0.000 ;
  ORIGIN 0.000 1.145 ;
  SIZE 121.360 BY 25.270 ;
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 2.810 8.570 3.130 ;
        RECT 112.790 2.810 113.050 3.130 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 4.510 8.570 4.830 ;
        RECT 112.790 4.510 113.050 4.830 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 5.050 8.570 5.370 ;
        RECT 112.790 5.050 113.050 5.370 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 6.750 8.570 7.070 ;
        RECT 112.790 6.750 113.050 7.070 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 7.290 8.570 7.610 ;
        RECT 112.790 7.290 113.050 7.610 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 8.990 8.570 9.310 ;
        RECT 112.790 8.990 113.050 9.310 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 9.530 8.570 9.850 ;
        RECT 112.790 9.530 113.050 9.850 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 11.230 8.570 11.550 ;
        RECT 112.790 11.230 113.050 11.550 ;
    END
  END WL7
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 11.770 8.570 12.090 ;
        RECT 112.790 11.770 113.050 12.090 ;
    END
  END WL8
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 13.470 8.570 13.790 ;
        RECT 112.790 13.470 113.050 13.790 ;
    END
  END WL9
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 14.010 8.570 14.330 ;
        RECT 112.790 14.010 113.050 14.330 ;
    END
  END WL10
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 15.710 8.570 16.030 ;
        RECT 112.790 15.710 113.050 16.030 ;
    END
  END WL11
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 16.250 8.570 16.570 ;
        RECT 112.790 16.250 113.050 16.570 ;
    END
  END WL12
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 17.950 8.570 18.270 ;
        RECT 112.790 17.950 113.050 18.270 ;
    END
  END WL13
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 18.490 8.570 18.810 ;
        RECT 112.790 18.490 113.050 18.810 ;
    END
  END WL14
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 20.190 8.570 20.510 ;
        RECT 112.790 20.190 113.050 20.510 ;
    END
  END WL15
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.310 0.000 9.570 23.320 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.790 0.000 21.050 23.320 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.310 0.000 22.570 23.320 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.790 0.000 34.050 23.320 ;
    END
  END BL3
  PIN BL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.310 0.000 35.570 23.320 ;
    END
  END BL4
  PIN BL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.790 0.000 47.050 23.320 ;
    END
  END BL5
  PIN BL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.310 0.000 48.570 23.320 ;
    END
  END BL6
  PIN BL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.790 0.000 60.050 23.320 ;
    END
  END BL7
  PIN BL8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 61.310 0.000 61.570 23.320 ;
    END
  END BL8
  PIN BL9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 72.790 0.000 73.050 23.320 ;
    END
  END BL9
  PIN BL10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 74.310 0.000 74.570 23.320 ;
    END
  END BL10
  PIN BL11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 85.790 0.000 86.050 23.320 ;
    END
  END BL11
  PIN BL12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 87.310 0.000 87.570 23.320 ;
    END
  END BL12
  PIN BL13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 98.790 0.000 99.050 23.320 ;
    END
  END BL13
  PIN BL14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 100.310 0.000 100.570 23.320 ;
    END
  END BL14
  PIN BL15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 111.790 0.000 112.050 23.320 ;
    END
  END BL15
  PIN BLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.290 0.000 14.550 23.320 ;
    END
  END BLB0
  PIN BLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.810 0.000 16.070 23.320 ;
    END
  END BLB1
  PIN BLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.290 0.000 27.550 23.320 ;
    END
  END BLB2
  PIN BLB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.810 0.000 29.070 23.320 ;
    END
  END BLB3
  PIN BLB4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.290 0.000 40.550 23.320 ;
    END
  END BLB4
  PIN BLB5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.810 0.000 42.070 23.320 ;
    END
  END BLB5
  PIN BLB6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.290 0.000 53.550 23.320 ;
    END
  END BLB6
  PIN BLB7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.810 0.000 55.070 23.320 ;
    END
  END BLB7
  PIN BLB8
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 66.290 0.000 66.550 23.320 ;
    END
  END BLB8
  PIN BLB9
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 67.810 0.000 68.070 23.320 ;
    END
  END BLB9
  PIN BLB10
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 79.290 0.000 79.550 23.320 ;
    END
  END BLB10
  PIN BLB11
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 80.810 0.000 81.070 23.320 ;
    END
  END BLB11
  PIN BLB12
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 92.290 0.000 92.550 23.320 ;
    END
  END BLB12
  PIN BLB13
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 93.810 0.000 94.070 23.320 ;
    END
  END BLB13
  PIN BLB14
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 105.290 0.000 105.550 23.320 ;
    END
  END BLB14
  PIN BLB15
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 106.810 0.000 107.070 23.320 ;
    END
  END BLB15
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.870 0.000 1.130 23.320 ;
        RECT 4.820 0.000 5.080 23.320 ;
        RECT 11.800 0.000 12.060 23.320 ;
        RECT 18.300 0.000 18.560 23.320 ;
        RECT 24.800 0.000 25.060 23.320 ;
        RECT 31.300 0.000 31.560 23.320 ;
        RECT 37.800 0.000 38.060 23.320 ;
        RECT 44.300 0.000 44.560 23.320 ;
        RECT 50.800 0.000 51.060 23.320 ;
        RECT 57.300 0.000 57.560 23.320 ;
        RECT 63.800 0.000 64.060 23.320 ;
        RECT 70.300 0.000 70.560 23.320 ;
        RECT 76.800 0.000 77.060 23.320 ;
        RECT 83.300 0.000 83.560 23.320 ;
        RECT 89.800 0.000 90.060 23.320 ;
        RECT 96.300 0.000 96.560 23.320 ;
        RECT 102.800 0.000 103.060 23.320 ;
        RECT 109.300 0.000 109.560 23.320 ;
        RECT 116.280 0.000 116.540 23.320 ;
        RECT 120.230 0.000 120.490 23.320 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 1.570 0.000 1.830 23.320 ;
        RECT 8.070 0.000 8.330 23.320 ;
        RECT 8.550 0.000 8.810 23.320 ;
        RECT 15.050 0.000 15.310 23.320 ;
        RECT 21.550 0.000 21.810 23.320 ;
        RECT 28.050 0.000 28.310 23.320 ;
        RECT 34.550 0.000 34.810 23.320 ;
        RECT 41.050 0.000 41.310 23.320 ;
        RECT 47.550 0.000 47.810 23.320 ;
        RECT 54.050 0.000 54.310 23.320 ;
        RECT 60.550 0.000 60.810 23.320 ;
        RECT 67.050 0.000 67.310 23.320 ;
        RECT 73.550 0.000 73.810 23.320 ;
        RECT 80.050 0.000 80.310 23.320 ;
        RECT 86.550 0.000 86.810 23.320 ;
        RECT 93.050 0.000 93.310 23.320 ;
        RECT 99.550 0.000 99.810 23.320 ;
        RECT 106.050 0.000 106.310 23.320 ;
        RECT 112.550 0.000 112.810 23.320 ;
        RECT 113.030 0.000 113.290 23.320 ;
        RECT 119.530 0.000 119.790 23.320 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.470 0.000 0.730 23.320 ;
        RECT 120.630 0.000 120.890 23.320 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.000 0.330 23.320 ;
        RECT 121.030 0.000 121.290 23.320 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.435 0.535 120.925 0.875 ;
      RECT 0.035 0.875 121.325 1.045 ;
      RECT 0.775 1.045 120.585 1.665 ;
      RECT 1.465 1.665 119.895 3.735 ;
      RECT 0.775 3.735 120.585 3.905 ;
      RECT 1.465 3.905 119.895 5.975 ;
      RECT 0.775 5.975 120.585 6.145 ;
      RECT 1.465 6.145 119.895 8.215 ;
      RECT 0.775 8.215 120.585 8.385 ;
      RECT 1.465 8.385 119.895 10.455 ;
      RECT 0.775 10.455 120.585 10.625 ;
      RECT 1.465 10.625 119.895 12.695 ;
      RECT 0.775 12.695 120.585 12.865 ;
      RECT 1.465 12.865 119.895 14.935 ;
      RECT 0.775 14.935 120.585 15.105 ;
      RECT 1.465 15.105 119.895 17.175 ;
      RECT 0.775 17.175 120.585 17.345 ;
      RECT 1.465 17.345 119.895 19.415 ;
      RECT 0.775 19.415 120.585 19.585 ;
      RECT 1.465 19.585 119.895 21.655 ;
      RECT 0.775 21.655 120.585 22.275 ;
      RECT 0.435 22.275 120.925 22.615 ;
      RECT 0.035 22.615 121.325 22.785 ;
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
      RECT 60.520 0.300 60.840 0.315 ;
      RECT 67.020 0.300 67.340 0.315 ;
      RECT 73.520 0.300 73.840 0.315 ;
      RECT 80.020 0.300 80.340 0.315 ;
      RECT 86.520 0.300 86.840 0.315 ;
      RECT 93.020 0.300 93.340 0.315 ;
      RECT 99.520 0.300 99.840 0.315 ;
      RECT 106.020 0.300 106.340 0.315 ;
      RECT 112.520 0.300 113.320 0.315 ;
      RECT 119.500 0.300 119.820 0.460 ;
      RECT 1.540 0.315 119.500 0.460 ;
      RECT 0.470 0.460 120.890 0.800 ;
      RECT 0.070 0.800 121.290 1.120 ;
      RECT 0.840 1.120 115.685 1.265 ;
      RECT 115.685 1.120 120.520 1.280 ;
      RECT 0.840 1.265 5.675 1.280 ;
      RECT 8.070 1.265 113.290 2.740 ;
      RECT 1.570 1.280 5.675 22.040 ;
      RECT 115.685 1.280 119.790 22.040 ;
      RECT 8.070 2.740 8.240 3.200 ;
      RECT 8.640 2.740 112.720 3.200 ;
      RECT 113.120 2.740 113.290 22.040 ;
      RECT 8.070 3.200 113.120 4.440 ;
      RECT 8.070 4.440 8.240 4.900 ;
      RECT 8.640 4.440 112.720 4.900 ;
      RECT 8.070 4.900 113.120 4.980 ;
      RECT 8.070 4.980 8.240 5.440 ;
      RECT 8.640 4.980 112.720 5.440 ;
      RECT 8.070 5.440 113.120 6.680 ;
      RECT 8.070 6.680 8.240 7.140 ;
      RECT 8.640 6.680 112.720 7.140 ;
      RECT 8.070 7.140 113.120 7.220 ;
      RECT 8.070 7.220 8.240 7.680 ;
      RECT 8.640 7.220 112.720 7.680 ;
      RECT 8.070 7.680 113.120 8.920 ;
      RECT 8.070 8.920 8.240 9.380 ;
      RECT 8.640 8.920 112.720 9.380 ;
      RECT 8.070 9.380 113.120 9.460 ;
      RECT 8.070 9.460 8.240 9.920 ;
      RECT 8.640 9.460 112.720 9.920 ;
      RECT 8.070 9.920 113.120 11.160 ;
      RECT 8.070 11.160 8.240 11.620 ;
      RECT 8.640 11.160 112.720 11.620 ;
      RECT 8.070 11.620 113.120 11.700 ;
      RECT 8.070 11.700 8.240 12.160 ;
      RECT 8.640 11.700 112.720 12.160 ;
      RECT 8.070 12.160 113.120 13.400 ;
      RECT 8.070 13.400 8.240 13.860 ;
      RECT 8.640 13.400 112.720 13.860 ;
      RECT 8.070 13.860 113.120 13.940 ;
      RECT 8.070 13.940 8.240 14.400 ;
      RECT 8.640 13.940 112.720 14.400 ;
      RECT 8.070 14.400 113.120 15.640 ;
      RECT 8.070 15.640 8.240 16.100 ;
      RECT 8.640 15.640 112.720 16.100 ;
      RECT 8.070 16.100 113.120 16.180 ;
      RECT 8.070 16.180 8.240 16.640 ;
      RECT 8.640 16.180 112.720 16.640 ;
      RECT 8.070 16.640 113.120 17.880 ;
      RECT 8.070 17.880 8.240 18.340 ;
      RECT 8.640 17.880 112.720 18.340 ;
      RECT 8.070 18.340 113.120 18.420 ;
      RECT 8.070 18.420 8.240 18.880 ;
      RECT 8.640 18.420 112.720 18.880 ;
      RECT 8.070 18.880 113.120 20.120 ;
      RECT 8.070 20.120 8.240 20.580 ;
      RECT 8.640 20.120 112.720 20.580 ;
      RECT 8.070 20.580 113.120 22.040 ;
      RECT 1.540 22.040 5.675 22.055 ;
      RECT 8.040 22.040 113.120 22.055 ;
      RECT 113.120 22.040 113.320 22.055 ;
      RECT 115.685 22.040 119.820 22.200 ;
      RECT 1.540 22.055 115.685 22.200 ;
      RECT 0.470 22.200 120.890 22.540 ;
      RECT 0.070 22.540 121.290 22.860 ;
      RECT 0.840 22.860 120.200 23.005 ;
      RECT 120.200 22.860 120.520 23.020 ;
      RECT 0.840 23.005 1.160 23.020 ;
      RECT 4.790 23.005 5.110 23.020 ;
      RECT 11.770 23.005 12.090 23.020 ;
      RECT 18.270 23.005 18.590 23.020 ;
      RECT 24.770 23.005 25.090 23.020 ;
      RECT 31.270 23.005 31.590 23.020 ;
      RECT 37.770 23.005 38.090 23.020 ;
      RECT 44.270 23.005 44.590 23.020 ;
      RECT 50.770 23.005 51.090 23.020 ;
      RECT 57.270 23.005 57.590 23.020 ;
      RECT 63.770 23.005 64.090 23.020 ;
      RECT 70.270 23.005 70.590 23.020 ;
      RECT 76.770 23.005 77.090 23.020 ;
      RECT 83.270 23.005 83.590 23.020 ;
      RECT 89.770 23.005 90.090 23.020 ;
      RECT 96.270 23.005 96.590 23.020 ;
      RECT 102.770 23.005 103.090 23.020 ;
      RECT 109.270 23.005 109.590 23.020 ;
      RECT 116.250 23.005 116.570 23.020 ;
  END
END sram_16x16

END LIBRARY
