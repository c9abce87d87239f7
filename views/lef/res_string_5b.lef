# res_string_5b, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO res_string_5b
  CLASS BLOCK ;
  FOREIGN res_string_5b 0.000 0.000 ;
  ORIGIN 0.535 0.535 ;
  SIZE 28.980 BY 55.110 ;
  PIN VLO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.345 0.290 1.665 0.550 ;
    END
  END VLO
  PIN T1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 26.240 0.675 26.570 53.575 ;
    END
  END T1
  PIN T2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.410 1.095 25.740 53.575 ;
    END
  END T2
  PIN T3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.580 1.515 24.910 53.575 ;
    END
  END T3
  PIN T4
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 23.750 1.935 24.080 53.575 ;
    END
  END T4
  PIN T5
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.920 2.355 23.250 53.575 ;
    END
  END T5
  PIN T6
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 22.090 2.775 22.420 53.575 ;
    END
  END T6
  PIN T7
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.260 3.195 21.590 53.575 ;
    END
  END T7
  PIN T8
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.430 3.615 20.760 53.575 ;
    END
  END T8
  PIN T9
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 19.600 4.035 19.930 53.575 ;
    END
  END T9
  PIN T10
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 18.770 4.455 19.100 53.575 ;
    END
  END T10
  PIN T11
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.940 4.875 18.270 53.575 ;
    END
  END T11
  PIN T12
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 17.110 5.295 17.440 53.575 ;
    END
  END T12
  PIN T13
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 16.280 5.715 16.610 53.575 ;
    END
  END T13
  PIN T14
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 15.450 6.135 15.780 53.575 ;
    END
  END T14
  PIN T15
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 14.620 6.555 14.950 53.575 ;
    END
  END T15
  PIN T16
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 13.790 6.975 14.120 53.575 ;
    END
  END T16
  PIN T17
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.960 7.395 13.290 53.575 ;
    END
  END T17
  PIN T18
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 12.130 7.815 12.460 53.575 ;
    END
  END T18
  PIN T19
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 11.300 8.235 11.630 53.575 ;
    END
  END T19
  PIN T20
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 10.470 8.655 10.800 53.575 ;
    END
  END T20
  PIN T21
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 9.640 9.075 9.970 53.575 ;
    END
  END T21
  PIN T22
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 8.810 9.495 9.140 53.575 ;
    END
  END T22
  PIN T23
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.980 9.915 8.310 53.575 ;
    END
  END T23
  PIN T24
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 7.150 10.335 7.480 53.575 ;
    END
  END T24
  PIN T25
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 6.320 10.755 6.650 53.575 ;
    END
  END T25
  PIN T26
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.490 11.175 5.820 53.575 ;
    END
  END T26
  PIN T27
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 4.660 11.595 4.990 53.575 ;
    END
  END T27
  PIN T28
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.830 12.015 4.160 53.575 ;
    END
  END T28
  PIN T29
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 3.000 12.435 3.330 53.575 ;
    END
  END T29
  PIN T30
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 2.170 12.855 2.500 53.575 ;
    END
  END T30
  PIN VHI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 1.345 53.280 1.665 53.540 ;
    END
  END VHI
  PIN VSUB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT -0.410 -0.410 28.320 0.000 ;
        RECT -0.410 0.000 0.000 54.040 ;
        RECT 27.910 0.000 28.320 54.040 ;
        RECT -0.410 54.040 28.320 54.450 ;
    END
  END VSUB
  OBS
    LAYER li1 ;
      RECT 0.500 13.440 0.850 15.600 ;
      RECT 1.330 13.440 1.680 15.600 ;
      RECT 2.160 13.440 2.510 15.600 ;
      RECT 2.990 13.440 3.340 15.600 ;
      RECT 3.820 13.440 4.170 15.600 ;
      RECT 4.650 13.440 5.000 15.600 ;
      RECT 5.480 13.440 5.830 15.600 ;
      RECT 6.310 13.440 6.660 15.600 ;
      RECT 7.140 13.440 7.490 15.600 ;
      RECT 7.970 13.440 8.320 15.600 ;
      RECT 8.800 13.440 9.150 15.600 ;
      RECT 9.630 13.440 9.980 15.600 ;
      RECT 10.460 13.440 10.810 15.600 ;
      RECT 11.290 13.440 11.640 15.600 ;
      RECT 12.120 13.440 12.470 15.600 ;
      RECT 12.950 13.440 13.300 15.600 ;
      RECT 13.780 13.440 14.130 15.600 ;
      RECT 14.610 13.440 14.960 15.600 ;
      RECT 15.440 13.440 15.790 15.600 ;
      RECT 16.270 13.440 16.620 15.600 ;
      RECT 17.100 13.440 17.450 15.600 ;
      RECT 17.930 13.440 18.280 15.600 ;
      RECT 18.760 13.440 19.110 15.600 ;
      RECT 19.590 13.440 19.940 15.600 ;
      RECT 20.420 13.440 20.770 15.600 ;
      RECT 21.250 13.440 21.600 15.600 ;
      RECT 22.080 13.440 22.430 15.600 ;
      RECT 22.910 13.440 23.260 15.600 ;
      RECT 23.740 13.440 24.090 15.600 ;
      RECT 24.570 13.440 24.920 15.600 ;
      RECT 25.400 13.440 25.750 15.600 ;
      RECT 26.230 13.440 26.580 15.600 ;
      RECT 27.060 13.440 27.410 15.600 ;
      RECT 0.500 24.440 0.850 26.600 ;
      RECT 1.330 24.440 1.680 26.600 ;
      RECT 2.160 24.440 2.510 26.600 ;
      RECT 2.990 24.440 3.340 26.600 ;
      RECT 3.820 24.440 4.170 26.600 ;
      RECT 4.650 24.440 5.000 26.600 ;
      RECT 5.480 24.440 5.830 26.600 ;
      RECT 6.310 24.440 6.660 26.600 ;
      RECT 7.140 24.440 7.490 26.600 ;
      RECT 7.970 24.440 8.320 26.600 ;
      RECT 8.800 24.440 9.150 26.600 ;
      RECT 9.630 24.440 9.980 26.600 ;
      RECT 10.460 24.440 10.810 26.600 ;
      RECT 11.290 24.440 11.640 26.600 ;
      RECT 12.120 24.440 12.470 26.600 ;
      RECT 12.950 24.440 13.300 26.600 ;
      RECT 13.780 24.440 14.130 26.600 ;
      RECT 14.610 24.440 14.960 26.600 ;
      RECT 15.440 24.440 15.790 26.600 ;
      RECT 16.270 24.440 16.620 26.600 ;
      RECT 17.100 24.440 17.450 26.600 ;
      RECT 17.930 24.440 18.280 26.600 ;
      RECT 18.760 24.440 19.110 26.600 ;
      RECT 19.590 24.440 19.940 26.600 ;
      RECT 20.420 24.440 20.770 26.600 ;
      RECT 21.250 24.440 21.600 26.600 ;
      RECT 22.080 24.440 22.430 26.600 ;
      RECT 22.910 24.440 23.260 26.600 ;
      RECT 23.740 24.440 24.090 26.600 ;
      RECT 24.570 24.440 24.920 26.600 ;
      RECT 25.400 24.440 25.750 26.600 ;
      RECT 26.230 24.440 26.580 26.600 ;
      RECT 27.060 24.440 27.410 26.600 ;
      RECT 1.220 26.395 1.330 26.565 ;
      RECT 2.050 26.395 2.160 26.565 ;
      RECT 2.880 26.395 2.990 26.565 ;
      RECT 3.710 26.395 3.820 26.565 ;
      RECT 4.540 26.395 4.650 26.565 ;
      RECT 5.370 26.395 5.480 26.565 ;
      RECT 6.200 26.395 6.310 26.565 ;
      RECT 7.030 26.395 7.140 26.565 ;
      RECT 7.860 26.395 7.970 26.565 ;
      RECT 8.690 26.395 8.800 26.565 ;
      RECT 9.520 26.395 9.630 26.565 ;
      RECT 10.350 26.395 10.460 26.565 ;
      RECT 11.180 26.395 11.290 26.565 ;
      RECT 12.010 26.395 12.120 26.565 ;
      RECT 12.840 26.395 12.950 26.565 ;
      RECT 13.670 26.395 13.780 26.565 ;
      RECT 14.500 26.395 14.610 26.565 ;
      RECT 15.330 26.395 15.440 26.565 ;
      RECT 16.160 26.395 16.270 26.565 ;
      RECT 16.990 26.395 17.100 26.565 ;
      RECT 17.820 26.395 17.930 26.565 ;
      RECT 18.650 26.395 18.760 26.565 ;
      RECT 19.480 26.395 19.590 26.565 ;
      RECT 20.310 26.395 20.420 26.565 ;
      RECT 21.140 26.395 21.250 26.565 ;
      RECT 21.970 26.395 22.080 26.565 ;
      RECT 22.800 26.395 22.910 26.565 ;
      RECT 23.630 26.395 23.740 26.565 ;
      RECT 24.460 26.395 24.570 26.565 ;
      RECT 25.290 26.395 25.400 26.565 ;
      RECT 26.120 26.395 26.230 26.565 ;
      RECT 0.500 40.040 0.850 42.200 ;
      RECT 1.330 40.040 1.680 42.200 ;
      RECT 2.160 40.040 2.510 42.200 ;
      RECT 2.990 40.040 3.340 42.200 ;
      RECT 3.820 40.040 4.170 42.200 ;
      RECT 4.650 40.040 5.000 42.200 ;
      RECT 5.480 40.040 5.830 42.200 ;
      RECT 6.310 40.040 6.660 42.200 ;
      RECT 7.140 40.040 7.490 42.200 ;
      RECT 7.970 40.040 8.320 42.200 ;
      RECT 8.800 40.040 9.150 42.200 ;
      RECT 9.630 40.040 9.980 42.200 ;
      RECT 10.460 40.040 10.810 42.200 ;
      RECT 11.290 40.040 11.640 42.200 ;
      RECT 12.120 40.040 12.470 42.200 ;
      RECT 12.950 40.040 13.300 42.200 ;
      RECT 13.780 40.040 14.130 42.200 ;
      RECT 14.610 40.040 14.960 42.200 ;
      RECT 15.440 40.040 15.790 42.200 ;
      RECT 16.270 40.040 16.620 42.200 ;
      RECT 17.100 40.040 17.450 42.200 ;
      RECT 17.930 40.040 18.280 42.200 ;
      RECT 18.760 40.040 19.110 42.200 ;
      RECT 19.590 40.040 19.940 42.200 ;
      RECT 20.420 40.040 20.770 42.200 ;
      RECT 21.250 40.040 21.600 42.200 ;
      RECT 22.080 40.040 22.430 42.200 ;
      RECT 22.910 40.040 23.260 42.200 ;
      RECT 23.740 40.040 24.090 42.200 ;
      RECT 24.570 40.040 24.920 42.200 ;
      RECT 25.400 40.040 25.750 42.200 ;
      RECT 26.230 40.040 26.580 42.200 ;
      RECT 27.060 40.040 27.410 42.200 ;
      RECT 1.680 40.075 1.790 40.245 ;
      RECT 2.510 40.075 2.620 40.245 ;
      RECT 3.340 40.075 3.450 40.245 ;
      RECT 4.170 40.075 4.280 40.245 ;
      RECT 5.000 40.075 5.110 40.245 ;
      RECT 5.830 40.075 5.940 40.245 ;
      RECT 6.660 40.075 6.770 40.245 ;
      RECT 7.490 40.075 7.600 40.245 ;
      RECT 8.320 40.075 8.430 40.245 ;
      RECT 9.150 40.075 9.260 40.245 ;
      RECT 9.980 40.075 10.090 40.245 ;
      RECT 10.810 40.075 10.920 40.245 ;
      RECT 11.640 40.075 11.750 40.245 ;
      RECT 12.470 40.075 12.580 40.245 ;
      RECT 13.300 40.075 13.410 40.245 ;
      RECT 14.130 40.075 14.240 40.245 ;
      RECT 14.960 40.075 15.070 40.245 ;
      RECT 15.790 40.075 15.900 40.245 ;
      RECT 16.620 40.075 16.730 40.245 ;
      RECT 17.450 40.075 17.560 40.245 ;
      RECT 18.280 40.075 18.390 40.245 ;
      RECT 19.110 40.075 19.220 40.245 ;
      RECT 19.940 40.075 20.050 40.245 ;
      RECT 20.770 40.075 20.880 40.245 ;
      RECT 21.600 40.075 21.710 40.245 ;
      RECT 22.430 40.075 22.540 40.245 ;
      RECT 23.260 40.075 23.370 40.245 ;
      RECT 24.090 40.075 24.200 40.245 ;
      RECT 24.920 40.075 25.030 40.245 ;
      RECT 25.750 40.075 25.860 40.245 ;
      RECT 26.580 40.075 26.690 40.245 ;
      RECT 0.500 51.040 0.850 53.200 ;
      RECT 1.330 51.040 1.680 53.200 ;
      RECT 2.160 51.040 2.510 53.200 ;
      RECT 2.990 51.040 3.340 53.200 ;
      RECT 3.820 51.040 4.170 53.200 ;
      RECT 4.650 51.040 5.000 53.200 ;
      RECT 5.480 51.040 5.830 53.200 ;
      RECT 6.310 51.040 6.660 53.200 ;
      RECT 7.140 51.040 7.490 53.200 ;
      RECT 7.970 51.040 8.320 53.200 ;
      RECT 8.800 51.040 9.150 53.200 ;
      RECT 9.630 51.040 9.980 53.200 ;
      RECT 10.460 51.040 10.810 53.200 ;
      RECT 11.290 51.040 11.640 53.200 ;
      RECT 12.120 51.040 12.470 53.200 ;
      RECT 12.950 51.040 13.300 53.200 ;
      RECT 13.780 51.040 14.130 53.200 ;
      RECT 14.610 51.040 14.960 53.200 ;
      RECT 15.440 51.040 15.790 53.200 ;
      RECT 16.270 51.040 16.620 53.200 ;
      RECT 17.100 51.040 17.450 53.200 ;
      RECT 17.930 51.040 18.280 53.200 ;
      RECT 18.760 51.040 19.110 53.200 ;
      RECT 19.590 51.040 19.940 53.200 ;
      RECT 20.420 51.040 20.770 53.200 ;
      RECT 21.250 51.040 21.600 53.200 ;
      RECT 22.080 51.040 22.430 53.200 ;
      RECT 22.910 51.040 23.260 53.200 ;
      RECT 23.740 51.040 24.090 53.200 ;
      RECT 24.570 51.040 24.920 53.200 ;
      RECT 25.400 51.040 25.750 53.200 ;
      RECT 26.230 51.040 26.580 53.200 ;
      RECT 27.060 51.040 27.410 53.200 ;
    LAYER met1 ;
      RECT 1.375 0.260 1.635 13.720 ;
      RECT 2.205 0.680 2.465 13.720 ;
      RECT 3.035 1.100 3.295 13.720 ;
      RECT 3.865 1.520 4.125 13.720 ;
      RECT 4.695 1.940 4.955 13.720 ;
      RECT 5.525 2.360 5.785 13.720 ;
      RECT 6.355 2.780 6.615 13.720 ;
      RECT 7.185 3.200 7.445 13.720 ;
      RECT 8.015 3.620 8.275 13.720 ;
      RECT 8.845 4.040 9.105 13.720 ;
      RECT 9.675 4.460 9.935 13.720 ;
      RECT 10.505 4.880 10.765 13.720 ;
      RECT 11.335 5.300 11.595 13.720 ;
      RECT 12.165 5.720 12.425 13.720 ;
      RECT 12.995 6.140 13.255 13.720 ;
      RECT 13.825 6.560 14.085 13.720 ;
      RECT 14.655 6.980 14.915 13.720 ;
      RECT 15.485 7.400 15.745 13.720 ;
      RECT 16.315 7.820 16.575 13.720 ;
      RECT 17.145 8.240 17.405 13.720 ;
      RECT 17.975 8.660 18.235 13.720 ;
      RECT 18.805 9.080 19.065 13.720 ;
      RECT 19.635 9.500 19.895 13.720 ;
      RECT 20.465 9.920 20.725 13.720 ;
      RECT 21.295 10.340 21.555 13.720 ;
      RECT 22.125 10.760 22.385 13.720 ;
      RECT 22.955 11.180 23.215 13.720 ;
      RECT 23.785 11.600 24.045 13.720 ;
      RECT 24.615 12.020 24.875 13.720 ;
      RECT 25.445 12.440 25.705 13.720 ;
      RECT 26.275 12.860 26.535 13.720 ;
      RECT 1.175 26.320 1.435 27.180 ;
      RECT 2.005 26.320 2.265 27.600 ;
      RECT 2.835 26.320 3.095 28.020 ;
      RECT 3.665 26.320 3.925 28.440 ;
      RECT 4.495 26.320 4.755 28.860 ;
      RECT 5.325 26.320 5.585 29.280 ;
      RECT 6.155 26.320 6.415 29.700 ;
      RECT 6.985 26.320 7.245 30.120 ;
      RECT 7.815 26.320 8.075 30.540 ;
      RECT 8.645 26.320 8.905 30.960 ;
      RECT 9.475 26.320 9.735 31.380 ;
      RECT 10.305 26.320 10.565 31.800 ;
      RECT 11.135 26.320 11.395 32.220 ;
      RECT 11.965 26.320 12.225 32.640 ;
      RECT 12.795 26.320 13.055 33.060 ;
      RECT 13.625 26.320 13.885 33.480 ;
      RECT 14.455 26.320 14.715 33.900 ;
      RECT 15.285 26.320 15.545 34.320 ;
      RECT 16.115 26.320 16.375 34.740 ;
      RECT 16.945 26.320 17.205 35.160 ;
      RECT 17.775 26.320 18.035 35.580 ;
      RECT 18.605 26.320 18.865 36.000 ;
      RECT 19.435 26.320 19.695 36.420 ;
      RECT 20.265 26.320 20.525 36.840 ;
      RECT 21.095 26.320 21.355 37.260 ;
      RECT 21.925 26.320 22.185 37.680 ;
      RECT 22.755 26.320 23.015 38.100 ;
      RECT 23.585 26.320 23.845 38.520 ;
      RECT 24.415 26.320 24.675 38.940 ;
      RECT 25.245 26.320 25.505 39.360 ;
      RECT 26.075 26.320 26.335 39.780 ;
      RECT 26.475 26.860 26.735 40.320 ;
      RECT 25.645 27.280 25.905 40.320 ;
      RECT 24.815 27.700 25.075 40.320 ;
      RECT 23.985 28.120 24.245 40.320 ;
      RECT 23.155 28.540 23.415 40.320 ;
      RECT 22.325 28.960 22.585 40.320 ;
      RECT 21.495 29.380 21.755 40.320 ;
      RECT 20.665 29.800 20.925 40.320 ;
      RECT 19.835 30.220 20.095 40.320 ;
      RECT 19.005 30.640 19.265 40.320 ;
      RECT 18.175 31.060 18.435 40.320 ;
      RECT 17.345 31.480 17.605 40.320 ;
      RECT 16.515 31.900 16.775 40.320 ;
      RECT 15.685 32.320 15.945 40.320 ;
      RECT 14.855 32.740 15.115 40.320 ;
      RECT 14.025 33.160 14.285 40.320 ;
      RECT 13.195 33.580 13.455 40.320 ;
      RECT 12.365 34.000 12.625 40.320 ;
      RECT 11.535 34.420 11.795 40.320 ;
      RECT 10.705 34.840 10.965 40.320 ;
      RECT 9.875 35.260 10.135 40.320 ;
      RECT 9.045 35.680 9.305 40.320 ;
      RECT 8.215 36.100 8.475 40.320 ;
      RECT 7.385 36.520 7.645 40.320 ;
      RECT 6.555 36.940 6.815 40.320 ;
      RECT 5.725 37.360 5.985 40.320 ;
      RECT 4.895 37.780 5.155 40.320 ;
      RECT 4.065 38.200 4.325 40.320 ;
      RECT 3.235 38.620 3.495 40.320 ;
      RECT 2.405 39.040 2.665 40.320 ;
      RECT 1.575 39.460 1.835 40.320 ;
      RECT 1.375 52.920 1.635 53.570 ;
      RECT 2.205 52.920 2.465 53.570 ;
      RECT 3.035 52.920 3.295 53.570 ;
      RECT 3.865 52.920 4.125 53.570 ;
      RECT 4.695 52.920 4.955 53.570 ;
      RECT 5.525 52.920 5.785 53.570 ;
      RECT 6.355 52.920 6.615 53.570 ;
      RECT 7.185 52.920 7.445 53.570 ;
      RECT 8.015 52.920 8.275 53.570 ;
      RECT 8.845 52.920 9.105 53.570 ;
      RECT 9.675 52.920 9.935 53.570 ;
      RECT 10.505 52.920 10.765 53.570 ;
      RECT 11.335 52.920 11.595 53.570 ;
      RECT 12.165 52.920 12.425 53.570 ;
      RECT 12.995 52.920 13.255 53.570 ;
      RECT 13.825 52.920 14.085 53.570 ;
      RECT 14.655 52.920 14.915 53.570 ;
      RECT 15.485 52.920 15.745 53.570 ;
      RECT 16.315 52.920 16.575 53.570 ;
      RECT 17.145 52.920 17.405 53.570 ;
      RECT 17.975 52.920 18.235 53.570 ;
      RECT 18.805 52.920 19.065 53.570 ;
      RECT 19.635 52.920 19.895 53.570 ;
      RECT 20.465 52.920 20.725 53.570 ;
      RECT 21.295 52.920 21.555 53.570 ;
      RECT 22.125 52.920 22.385 53.570 ;
      RECT 22.955 52.920 23.215 53.570 ;
      RECT 23.785 52.920 24.045 53.570 ;
      RECT 24.615 52.920 24.875 53.570 ;
      RECT 25.445 52.920 25.705 53.570 ;
      RECT 26.275 52.920 26.535 53.570 ;
    LAYER met2 ;
      RECT 26.220 0.700 26.590 0.980 ;
      RECT 2.175 0.710 26.220 0.970 ;
      RECT 25.390 1.120 25.760 1.400 ;
      RECT 3.005 1.130 25.390 1.390 ;
      RECT 24.560 1.540 24.930 1.820 ;
      RECT 3.835 1.550 24.560 1.810 ;
      RECT 23.730 1.960 24.100 2.240 ;
      RECT 4.665 1.970 23.730 2.230 ;
      RECT 22.900 2.380 23.270 2.660 ;
      RECT 5.495 2.390 22.900 2.650 ;
      RECT 22.070 2.800 22.440 3.080 ;
      RECT 6.325 2.810 22.070 3.070 ;
      RECT 21.240 3.220 21.610 3.500 ;
      RECT 7.155 3.230 21.240 3.490 ;
      RECT 20.410 3.640 20.780 3.920 ;
      RECT 7.985 3.650 20.410 3.910 ;
      RECT 19.580 4.060 19.950 4.340 ;
      RECT 8.815 4.070 19.580 4.330 ;
      RECT 18.750 4.480 19.120 4.760 ;
      RECT 9.645 4.490 18.750 4.750 ;
      RECT 17.920 4.900 18.290 5.180 ;
      RECT 10.475 4.910 17.920 5.170 ;
      RECT 17.090 5.320 17.460 5.600 ;
      RECT 11.305 5.330 17.090 5.590 ;
      RECT 16.260 5.740 16.630 6.020 ;
      RECT 12.135 5.750 16.260 6.010 ;
      RECT 15.430 6.160 15.800 6.440 ;
      RECT 12.965 6.170 15.430 6.430 ;
      RECT 14.600 6.580 14.970 6.860 ;
      RECT 13.795 6.590 14.600 6.850 ;
      RECT 13.770 7.000 14.140 7.280 ;
      RECT 14.140 7.010 14.945 7.270 ;
      RECT 12.940 7.420 13.310 7.700 ;
      RECT 13.310 7.430 15.775 7.690 ;
      RECT 12.110 7.840 12.480 8.120 ;
      RECT 12.480 7.850 16.605 8.110 ;
      RECT 11.280 8.260 11.650 8.540 ;
      RECT 11.650 8.270 17.435 8.530 ;
      RECT 10.450 8.680 10.820 8.960 ;
      RECT 10.820 8.690 18.265 8.950 ;
      RECT 9.620 9.100 9.990 9.380 ;
      RECT 9.990 9.110 19.095 9.370 ;
      RECT 8.790 9.520 9.160 9.800 ;
      RECT 9.160 9.530 19.925 9.790 ;
      RECT 7.960 9.940 8.330 10.220 ;
      RECT 8.330 9.950 20.755 10.210 ;
      RECT 7.130 10.360 7.500 10.640 ;
      RECT 7.500 10.370 21.585 10.630 ;
      RECT 6.300 10.780 6.670 11.060 ;
      RECT 6.670 10.790 22.415 11.050 ;
      RECT 5.470 11.200 5.840 11.480 ;
      RECT 5.840 11.210 23.245 11.470 ;
      RECT 4.640 11.620 5.010 11.900 ;
      RECT 5.010 11.630 24.075 11.890 ;
      RECT 3.810 12.040 4.180 12.320 ;
      RECT 4.180 12.050 24.905 12.310 ;
      RECT 2.980 12.460 3.350 12.740 ;
      RECT 3.350 12.470 25.735 12.730 ;
      RECT 2.150 12.880 2.520 13.160 ;
      RECT 2.520 12.890 26.565 13.150 ;
      RECT 1.145 26.890 26.765 27.150 ;
      RECT 1.975 27.310 25.935 27.570 ;
      RECT 2.805 27.730 25.105 27.990 ;
      RECT 3.635 28.150 24.275 28.410 ;
      RECT 4.465 28.570 23.445 28.830 ;
      RECT 5.295 28.990 22.615 29.250 ;
      RECT 6.125 29.410 21.785 29.670 ;
      RECT 6.955 29.830 20.955 30.090 ;
      RECT 7.785 30.250 20.125 30.510 ;
      RECT 8.615 30.670 19.295 30.930 ;
      RECT 9.445 31.090 18.465 31.350 ;
      RECT 10.275 31.510 17.635 31.770 ;
      RECT 11.105 31.930 16.805 32.190 ;
      RECT 11.935 32.350 15.975 32.610 ;
      RECT 12.765 32.770 15.145 33.030 ;
      RECT 13.595 33.190 14.315 33.450 ;
      RECT 13.165 33.610 14.745 33.870 ;
      RECT 12.335 34.030 15.575 34.290 ;
      RECT 11.505 34.450 16.405 34.710 ;
      RECT 10.675 34.870 17.235 35.130 ;
      RECT 9.845 35.290 18.065 35.550 ;
      RECT 9.015 35.710 18.895 35.970 ;
      RECT 8.185 36.130 19.725 36.390 ;
      RECT 7.355 36.550 20.555 36.810 ;
      RECT 6.525 36.970 21.385 37.230 ;
      RECT 5.695 37.390 22.215 37.650 ;
      RECT 4.865 37.810 23.045 38.070 ;
      RECT 4.035 38.230 23.875 38.490 ;
      RECT 3.205 38.650 24.705 38.910 ;
      RECT 2.375 39.070 25.535 39.330 ;
      RECT 1.545 39.490 26.365 39.750 ;
      RECT 2.150 53.270 2.520 53.550 ;
      RECT 2.980 53.270 3.350 53.550 ;
      RECT 3.810 53.270 4.180 53.550 ;
      RECT 4.640 53.270 5.010 53.550 ;
      RECT 5.470 53.270 5.840 53.550 ;
      RECT 6.300 53.270 6.670 53.550 ;
      RECT 7.130 53.270 7.500 53.550 ;
      RECT 7.960 53.270 8.330 53.550 ;
      RECT 8.790 53.270 9.160 53.550 ;
      RECT 9.620 53.270 9.990 53.550 ;
      RECT 10.450 53.270 10.820 53.550 ;
      RECT 11.280 53.270 11.650 53.550 ;
      RECT 12.110 53.270 12.480 53.550 ;
      RECT 12.940 53.270 13.310 53.550 ;
      RECT 13.770 53.270 14.140 53.550 ;
      RECT 14.600 53.270 14.970 53.550 ;
      RECT 15.430 53.270 15.800 53.550 ;
      RECT 16.260 53.270 16.630 53.550 ;
      RECT 17.090 53.270 17.460 53.550 ;
      RECT 17.920 53.270 18.290 53.550 ;
      RECT 18.750 53.270 19.120 53.550 ;
      RECT 19.580 53.270 19.950 53.550 ;
      RECT 20.410 53.270 20.780 53.550 ;
      RECT 21.240 53.270 21.610 53.550 ;
      RECT 22.070 53.270 22.440 53.550 ;
      RECT 22.900 53.270 23.270 53.550 ;
      RECT 23.730 53.270 24.100 53.550 ;
      RECT 24.560 53.270 24.930 53.550 ;
      RECT 25.390 53.270 25.760 53.550 ;
      RECT 26.220 53.270 26.590 53.550 ;
  END
END res_string_5b

END LIBRARY
