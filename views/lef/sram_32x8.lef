# sram_32x8, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 2 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sram_32x8
  CLASS BLOCK ;
  FOREIGN sram_32x8 0.000 0.000 ;
  ORIGIN 0.000 1.145 ;
  SIZE 69.360 BY 44.770 ;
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
  PIN WL8
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 11.770 8.570 12.090 ;
        RECT 60.790 11.770 61.050 12.090 ;
    END
  END WL8
  PIN WL9
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 13.470 8.570 13.790 ;
        RECT 60.790 13.470 61.050 13.790 ;
    END
  END WL9
  PIN WL10
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 14.010 8.570 14.330 ;
        RECT 60.790 14.010 61.050 14.330 ;
    END
  END WL10
  PIN WL11
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 15.710 8.570 16.030 ;
        RECT 60.790 15.710 61.050 16.030 ;
    END
  END WL11
  PIN WL12
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 16.250 8.570 16.570 ;
        RECT 60.790 16.250 61.050 16.570 ;
    END
  END WL12
  PIN WL13
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 17.950 8.570 18.270 ;
        RECT 60.790 17.950 61.050 18.270 ;
    END
  END WL13
  PIN WL14
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 18.490 8.570 18.810 ;
        RECT 60.790 18.490 61.050 18.810 ;
    END
  END WL14
  PIN WL15
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 20.190 8.570 20.510 ;
        RECT 60.790 20.190 61.050 20.510 ;
    END
  END WL15
  PIN WL16
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 22.310 8.570 22.630 ;
        RECT 60.790 22.310 61.050 22.630 ;
    END
  END WL16
  PIN WL17
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 24.010 8.570 24.330 ;
        RECT 60.790 24.010 61.050 24.330 ;
    END
  END WL17
  PIN WL18
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 24.550 8.570 24.870 ;
        RECT 60.790 24.550 61.050 24.870 ;
    END
  END WL18
  PIN WL19
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 26.250 8.570 26.570 ;
        RECT 60.790 26.250 61.050 26.570 ;
    END
  END WL19
  PIN WL20
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 26.790 8.570 27.110 ;
        RECT 60.790 26.790 61.050 27.110 ;
    END
  END WL20
  PIN WL21
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 28.490 8.570 28.810 ;
        RECT 60.790 28.490 61.050 28.810 ;
    END
  END WL21
  PIN WL22
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 29.030 8.570 29.350 ;
        RECT 60.790 29.030 61.050 29.350 ;
    END
  END WL22
  PIN WL23
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 30.730 8.570 31.050 ;
        RECT 60.790 30.730 61.050 31.050 ;
    END
  END WL23
  PIN WL24
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 31.270 8.570 31.590 ;
        RECT 60.790 31.270 61.050 31.590 ;
    END
  END WL24
  PIN WL25
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 32.970 8.570 33.290 ;
        RECT 60.790 32.970 61.050 33.290 ;
    END
  END WL25
  PIN WL26
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 33.510 8.570 33.830 ;
        RECT 60.790 33.510 61.050 33.830 ;
    END
  END WL26
  PIN WL27
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 35.210 8.570 35.530 ;
        RECT 60.790 35.210 61.050 35.530 ;
    END
  END WL27
  PIN WL28
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 35.750 8.570 36.070 ;
        RECT 60.790 35.750 61.050 36.070 ;
    END
  END WL28
  PIN WL29
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 37.450 8.570 37.770 ;
        RECT 60.790 37.450 61.050 37.770 ;
    END
  END WL29
  PIN WL30
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 37.990 8.570 38.310 ;
        RECT 60.790 37.990 61.050 38.310 ;
    END
  END WL30
  PIN WL31
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 39.690 8.570 40.010 ;
        RECT 60.790 39.690 61.050 40.010 ;
    END
  END WL31
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.310 0.000 9.570 42.820 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.790 0.000 21.050 42.820 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 22.310 0.000 22.570 42.820 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 33.790 0.000 34.050 42.820 ;
    END
  END BL3
  PIN BL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 35.310 0.000 35.570 42.820 ;
    END
  END BL4
  PIN BL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 46.790 0.000 47.050 42.820 ;
    END
  END BL5
  PIN BL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 48.310 0.000 48.570 42.820 ;
    END
  END BL6
  PIN BL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 59.790 0.000 60.050 42.820 ;
    END
  END BL7
  PIN BLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.290 0.000 14.550 42.820 ;
    END
  END BLB0
  PIN BLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.810 0.000 16.070 42.820 ;
    END
  END BLB1
  PIN BLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 27.290 0.000 27.550 42.820 ;
    END
  END BLB2
  PIN BLB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 28.810 0.000 29.070 42.820 ;
    END
  END BLB3
  PIN BLB4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.290 0.000 40.550 42.820 ;
    END
  END BLB4
  PIN BLB5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 41.810 0.000 42.070 42.820 ;
    END
  END BLB5
  PIN BLB6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 53.290 0.000 53.550 42.820 ;
    END
  END BLB6
  PIN BLB7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 54.810 0.000 55.070 42.820 ;
    END
  END BLB7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.870 0.000 1.130 42.820 ;
        RECT 4.820 0.000 5.080 42.820 ;
        RECT 11.800 0.000 12.060 42.820 ;
        RECT 18.300 0.000 18.560 42.820 ;
        RECT 24.800 0.000 25.060 42.820 ;
        RECT 31.300 0.000 31.560 42.820 ;
        RECT 37.800 0.000 38.060 42.820 ;
        RECT 44.300 0.000 44.560 42.820 ;
        RECT 50.800 0.000 51.060 42.820 ;
        RECT 57.300 0.000 57.560 42.820 ;
        RECT 64.280 0.000 64.540 42.820 ;
        RECT 68.230 0.000 68.490 42.820 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 1.570 0.000 1.830 42.820 ;
        RECT 8.070 0.000 8.330 42.820 ;
        RECT 8.550 0.000 8.810 42.820 ;
        RECT 15.050 0.000 15.310 42.820 ;
        RECT 21.550 0.000 21.810 42.820 ;
        RECT 28.050 0.000 28.310 42.820 ;
        RECT 34.550 0.000 34.810 42.820 ;
        RECT 41.050 0.000 41.310 42.820 ;
        RECT 47.550 0.000 47.810 42.820 ;
        RECT 54.050 0.000 54.310 42.820 ;
        RECT 60.550 0.000 60.810 42.820 ;
        RECT 61.030 0.000 61.290 42.820 ;
        RECT 67.530 0.000 67.790 42.820 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.470 0.000 0.730 42.820 ;
        RECT 68.630 0.000 68.890 42.820 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.000 0.330 42.820 ;
        RECT 69.030 0.000 69.290 42.820 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.435 0.535 68.925 0.875 ;
      RECT 0.035 0.875 69.325 1.045 ;
      RECT 0.775 1.045 68.585 1.665 ;
      RECT 1.465 1.665 67.895 3.735 ;
      RECT 0.775 3.735 68.585 3.905 ;
      RECT 1.465 3.905 67.895 5.975 ;
      RECT 0.775 5.975 68.585 6.145 ;
      RECT 1.465 6.145 67.895 8.215 ;
      RECT 0.775 8.215 68.585 8.385 ;
      RECT 1.465 8.385 67.895 10.455 ;
      RECT 0.775 10.455 68.585 10.625 ;
      RECT 1.465 10.625 67.895 12.695 ;
      RECT 0.775 12.695 68.585 12.865 ;
      RECT 1.465 12.865 67.895 14.935 ;
      RECT 0.775 14.935 68.585 15.105 ;
      RECT 1.465 15.105 67.895 17.175 ;
      RECT 0.775 17.175 68.585 17.345 ;
      RECT 1.465 17.345 67.895 19.415 ;
      RECT 0.775 19.415 68.585 21.155 ;
      RECT 0.435 21.155 68.925 21.495 ;
      RECT 0.035 21.495 69.325 21.665 ;
      RECT 0.775 21.665 68.585 23.405 ;
      RECT 1.465 23.405 67.895 25.475 ;
      RECT 0.775 25.475 68.585 25.645 ;
      RECT 1.465 25.645 67.895 27.715 ;
      RECT 0.775 27.715 68.585 27.885 ;
      RECT 1.465 27.885 67.895 29.955 ;
      RECT 0.775 29.955 68.585 30.125 ;
      RECT 1.465 30.125 67.895 32.195 ;
      RECT 0.775 32.195 68.585 32.365 ;
      RECT 1.465 32.365 67.895 34.435 ;
      RECT 0.775 34.435 68.585 34.605 ;
      RECT 1.465 34.605 67.895 36.675 ;
      RECT 0.775 36.675 68.585 36.845 ;
      RECT 1.465 36.845 67.895 38.915 ;
      RECT 0.775 38.915 68.585 39.085 ;
      RECT 1.465 39.085 67.895 41.155 ;
      RECT 0.775 41.155 68.585 41.775 ;
      RECT 0.435 41.775 68.925 42.115 ;
      RECT 0.035 42.115 69.325 42.285 ;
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
      RECT 0.840 1.120 63.685 1.265 ;
      RECT 63.685 1.120 68.520 1.280 ;
      RECT 0.840 1.265 5.675 1.280 ;
      RECT 8.070 1.265 61.120 2.740 ;
      RECT 61.120 1.265 61.290 20.920 ;
      RECT 1.570 1.280 5.675 20.920 ;
      RECT 63.685 1.280 67.790 20.935 ;
      RECT 8.070 2.740 8.240 3.200 ;
      RECT 8.640 2.740 60.720 3.200 ;
      RECT 8.070 3.200 61.120 4.440 ;
      RECT 8.070 4.440 8.240 4.900 ;
      RECT 8.640 4.440 60.720 4.900 ;
      RECT 8.070 4.900 61.120 4.980 ;
      RECT 8.070 4.980 8.240 5.440 ;
      RECT 8.640 4.980 60.720 5.440 ;
      RECT 8.070 5.440 61.120 6.680 ;
      RECT 8.070 6.680 8.240 7.140 ;
      RECT 8.640 6.680 60.720 7.140 ;
      RECT 8.070 7.140 61.120 7.220 ;
      RECT 8.070 7.220 8.240 7.680 ;
      RECT 8.640 7.220 60.720 7.680 ;
      RECT 8.070 7.680 61.120 8.920 ;
      RECT 8.070 8.920 8.240 9.380 ;
      RECT 8.640 8.920 60.720 9.380 ;
      RECT 8.070 9.380 61.120 9.460 ;
      RECT 8.070 9.460 8.240 9.920 ;
      RECT 8.640 9.460 60.720 9.920 ;
      RECT 8.070 9.920 61.120 11.160 ;
      RECT 8.070 11.160 8.240 11.620 ;
      RECT 8.640 11.160 60.720 11.620 ;
      RECT 8.070 11.620 61.120 11.700 ;
      RECT 8.070 11.700 8.240 12.160 ;
      RECT 8.640 11.700 60.720 12.160 ;
      RECT 8.070 12.160 61.120 13.400 ;
      RECT 8.070 13.400 8.240 13.860 ;
      RECT 8.640 13.400 60.720 13.860 ;
      RECT 8.070 13.860 61.120 13.940 ;
      RECT 8.070 13.940 8.240 14.400 ;
      RECT 8.640 13.940 60.720 14.400 ;
      RECT 8.070 14.400 61.120 15.640 ;
      RECT 8.070 15.640 8.240 16.100 ;
      RECT 8.640 15.640 60.720 16.100 ;
      RECT 8.070 16.100 61.120 16.180 ;
      RECT 8.070 16.180 8.240 16.640 ;
      RECT 8.640 16.180 60.720 16.640 ;
      RECT 8.070 16.640 61.120 17.880 ;
      RECT 8.070 17.880 8.240 18.340 ;
      RECT 8.640 17.880 60.720 18.340 ;
      RECT 8.070 18.340 61.120 18.420 ;
      RECT 8.070 18.420 8.240 18.880 ;
      RECT 8.640 18.420 60.720 18.880 ;
      RECT 8.070 18.880 61.120 20.120 ;
      RECT 8.070 20.120 8.240 20.580 ;
      RECT 8.640 20.120 60.720 20.580 ;
      RECT 8.070 20.580 61.120 20.920 ;
      RECT 1.540 20.920 5.675 20.935 ;
      RECT 8.040 20.920 61.120 20.935 ;
      RECT 61.120 20.920 61.320 20.935 ;
      RECT 67.790 20.920 67.820 21.420 ;
      RECT 1.540 20.935 67.790 21.080 ;
      RECT 0.470 21.080 67.790 21.420 ;
      RECT 67.820 21.080 68.890 21.420 ;
      RECT 0.070 21.420 67.790 21.740 ;
      RECT 67.790 21.420 68.520 21.900 ;
      RECT 68.520 21.420 69.290 21.740 ;
      RECT 0.840 21.740 67.790 21.885 ;
      RECT 0.840 21.885 5.675 21.900 ;
      RECT 8.070 21.885 61.120 22.240 ;
      RECT 61.120 21.885 61.290 41.540 ;
      RECT 63.685 21.885 67.790 41.540 ;
      RECT 1.570 21.900 5.675 41.540 ;
      RECT 8.070 22.240 8.240 22.700 ;
      RECT 8.640 22.240 60.720 22.700 ;
      RECT 8.070 22.700 61.120 23.940 ;
      RECT 8.070 23.940 8.240 24.400 ;
      RECT 8.640 23.940 60.720 24.400 ;
      RECT 8.070 24.400 61.120 24.480 ;
      RECT 8.070 24.480 8.240 24.940 ;
      RECT 8.640 24.480 60.720 24.940 ;
      RECT 8.070 24.940 61.120 26.180 ;
      RECT 8.070 26.180 8.240 26.640 ;
      RECT 8.640 26.180 60.720 26.640 ;
      RECT 8.070 26.640 61.120 26.720 ;
      RECT 8.070 26.720 8.240 27.180 ;
      RECT 8.640 26.720 60.720 27.180 ;
      RECT 8.070 27.180 61.120 28.420 ;
      RECT 8.070 28.420 8.240 28.880 ;
      RECT 8.640 28.420 60.720 28.880 ;
      RECT 8.070 28.880 61.120 28.960 ;
      RECT 8.070 28.960 8.240 29.420 ;
      RECT 8.640 28.960 60.720 29.420 ;
      RECT 8.070 29.420 61.120 30.660 ;
      RECT 8.070 30.660 8.240 31.120 ;
      RECT 8.640 30.660 60.720 31.120 ;
      RECT 8.070 31.120 61.120 31.200 ;
      RECT 8.070 31.200 8.240 31.660 ;
      RECT 8.640 31.200 60.720 31.660 ;
      RECT 8.070 31.660 61.120 32.900 ;
      RECT 8.070 32.900 8.240 33.360 ;
      RECT 8.640 32.900 60.720 33.360 ;
      RECT 8.070 33.360 61.120 33.440 ;
      RECT 8.070 33.440 8.240 33.900 ;
      RECT 8.640 33.440 60.720 33.900 ;
      RECT 8.070 33.900 61.120 35.140 ;
      RECT 8.070 35.140 8.240 35.600 ;
      RECT 8.640 35.140 60.720 35.600 ;
      RECT 8.070 35.600 61.120 35.680 ;
      RECT 8.070 35.680 8.240 36.140 ;
      RECT 8.640 35.680 60.720 36.140 ;
      RECT 8.070 36.140 61.120 37.380 ;
      RECT 8.070 37.380 8.240 37.840 ;
      RECT 8.640 37.380 60.720 37.840 ;
      RECT 8.070 37.840 61.120 37.920 ;
      RECT 8.070 37.920 8.240 38.380 ;
      RECT 8.640 37.920 60.720 38.380 ;
      RECT 8.070 38.380 61.120 39.620 ;
      RECT 8.070 39.620 8.240 40.080 ;
      RECT 8.640 39.620 60.720 40.080 ;
      RECT 8.070 40.080 61.120 41.540 ;
      RECT 1.540 41.540 5.675 41.555 ;
      RECT 8.040 41.540 61.120 41.555 ;
      RECT 61.120 41.540 61.320 41.555 ;
      RECT 63.685 41.540 67.820 41.700 ;
      RECT 1.540 41.555 63.685 41.700 ;
      RECT 0.470 41.700 68.890 42.040 ;
      RECT 0.070 42.040 69.290 42.360 ;
      RECT 0.840 42.360 68.200 42.505 ;
      RECT 68.200 42.360 68.520 42.520 ;
      RECT 0.840 42.505 1.160 42.520 ;
      RECT 4.790 42.505 5.110 42.520 ;
      RECT 11.770 42.505 12.090 42.520 ;
      RECT 18.270 42.505 18.590 42.520 ;
      RECT 24.770 42.505 25.090 42.520 ;
      RECT 31.270 42.505 31.590 42.520 ;
      RECT 37.770 42.505 38.090 42.520 ;
      RECT 44.270 42.505 44.590 42.520 ;
      RECT 50.770 42.505 51.090 42.520 ;
      RECT 57.270 42.505 57.590 42.520 ;
      RECT 64.250 42.505 64.570 42.520 ;
  END
END sram_32x8

END LIBRARY
