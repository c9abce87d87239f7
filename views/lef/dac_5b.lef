# dac_5b, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 1 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO dac_5b
  CLASS BLOCK ;
  FOREIGN dac_5b 0.000 0.000 ;
  ORIGIN 2.445 0.535 ;
  SIZE 52.225 BY 101.400 ;
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.210 58.700 43.530 58.755 ;
        RECT 46.510 58.700 46.830 59.070 ;
        RECT 43.210 58.755 46.510 59.015 ;
        RECT 46.830 58.755 49.710 59.015 ;
        RECT 43.210 59.015 43.530 59.070 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.210 63.700 43.530 63.755 ;
        RECT 46.510 63.700 46.830 64.070 ;
        RECT 43.210 63.755 46.510 64.015 ;
        RECT 46.830 63.755 49.710 64.015 ;
        RECT 43.210 64.015 43.530 64.070 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.210 68.700 43.530 68.755 ;
        RECT 46.510 68.700 46.830 69.070 ;
        RECT 43.210 68.755 46.510 69.015 ;
        RECT 46.830 68.755 49.710 69.015 ;
        RECT 43.210 69.015 43.530 69.070 ;
    END
  END B2
  PIN B3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.210 73.700 43.530 73.755 ;
        RECT 46.510 73.700 46.830 74.070 ;
        RECT 43.210 73.755 46.510 74.015 ;
        RECT 46.830 73.755 49.710 74.015 ;
        RECT 43.210 74.015 43.530 74.070 ;
    END
  END B3
  PIN B4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 43.210 78.700 43.530 78.755 ;
        RECT 46.510 78.700 46.830 79.070 ;
        RECT 43.210 78.755 46.510 79.015 ;
        RECT 46.830 78.755 49.710 79.015 ;
        RECT 43.210 79.015 43.530 79.070 ;
    END
  END B4
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 5.490 79.360 5.820 79.690 ;
        RECT 5.505 79.690 5.805 100.615 ;
    END
  END OUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 37.945 56.915 38.265 56.970 ;
        RECT 45.895 56.915 46.215 57.285 ;
        RECT 37.945 56.970 45.895 57.230 ;
        RECT 37.945 57.230 38.265 57.285 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT -2.445 54.080 -2.115 54.410 ;
        RECT -2.430 54.410 -2.130 55.970 ;
        RECT -2.445 55.970 -2.115 56.300 ;
        RECT -2.430 56.300 -2.130 90.125 ;
        RECT -2.445 90.125 -2.115 90.455 ;
    END
  END VSS
  PIN VNEG
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.580 57.145 31.410 57.465 ;
        RECT 0.655 57.465 0.915 61.440 ;
        RECT 31.075 57.465 31.335 98.940 ;
        RECT 0.580 61.440 27.200 61.760 ;
        RECT 0.655 61.760 0.915 66.440 ;
        RECT 0.580 66.440 27.200 66.760 ;
        RECT 0.655 66.760 0.915 71.440 ;
        RECT 0.580 71.440 27.200 71.760 ;
        RECT 0.655 71.760 0.915 76.440 ;
        RECT 0.580 76.440 27.200 76.760 ;
        RECT 0.655 76.760 0.915 98.940 ;
        RECT 1.400 98.220 9.320 98.540 ;
        RECT 1.530 98.540 1.790 98.940 ;
        RECT 0.580 98.940 31.410 99.260 ;
    END
  END VNEG
  OBS
    LAYER li1 ;
      RECT -0.410 -0.410 28.320 0.000 ;
      RECT -0.410 0.000 0.000 13.440 ;
      RECT 27.910 0.000 28.320 54.450 ;
      RECT -0.410 13.440 27.910 15.600 ;
      RECT -0.410 15.600 0.000 24.440 ;
      RECT -0.410 24.440 27.910 26.600 ;
      RECT -0.410 26.600 0.000 40.040 ;
      RECT -0.410 40.040 27.910 42.200 ;
      RECT -0.410 42.200 0.000 51.040 ;
      RECT -0.410 51.040 27.910 54.450 ;
      RECT -0.550 56.050 32.600 56.220 ;
      RECT 0.580 56.220 31.410 57.390 ;
      RECT 0.700 57.390 0.870 61.515 ;
      RECT 2.250 57.390 2.420 59.690 ;
      RECT 3.910 57.390 4.080 59.690 ;
      RECT 5.570 57.390 5.740 59.690 ;
      RECT 7.230 57.390 7.400 59.690 ;
      RECT 8.890 57.390 9.060 59.690 ;
      RECT 10.550 57.390 10.720 59.690 ;
      RECT 12.210 57.390 12.380 59.690 ;
      RECT 13.870 57.390 14.040 59.690 ;
      RECT 15.530 57.390 15.700 59.690 ;
      RECT 17.190 57.390 17.360 59.690 ;
      RECT 18.850 57.390 19.020 59.690 ;
      RECT 20.510 57.390 20.680 59.690 ;
      RECT 22.170 57.390 22.340 59.690 ;
      RECT 23.830 57.390 24.000 59.690 ;
      RECT 25.490 57.390 25.660 59.690 ;
      RECT 27.150 57.390 27.320 59.690 ;
      RECT 28.625 57.390 31.290 58.410 ;
      RECT 45.970 57.620 46.140 58.720 ;
      RECT 49.190 57.620 49.360 79.880 ;
      RECT 38.975 58.080 42.565 60.970 ;
      RECT 38.020 58.140 38.975 60.970 ;
      RECT 47.355 58.330 49.190 59.440 ;
      RECT 29.415 58.410 29.585 60.330 ;
      RECT 31.120 58.410 31.290 63.160 ;
      RECT 27.320 58.720 27.715 59.690 ;
      RECT 27.715 58.720 27.885 60.330 ;
      RECT 42.565 58.720 43.455 60.330 ;
      RECT 45.970 58.720 47.355 59.050 ;
      RECT 45.970 59.050 46.140 63.720 ;
      RECT 0.870 60.640 1.590 61.515 ;
      RECT 3.080 60.640 3.250 61.515 ;
      RECT 4.740 60.640 4.910 61.515 ;
      RECT 6.400 60.640 6.570 61.515 ;
      RECT 8.060 60.640 8.230 61.515 ;
      RECT 9.720 60.640 9.890 61.515 ;
      RECT 11.380 60.640 11.550 61.515 ;
      RECT 13.040 60.640 13.210 61.515 ;
      RECT 14.700 60.640 14.870 61.515 ;
      RECT 16.360 60.640 16.530 61.515 ;
      RECT 18.020 60.640 18.190 61.515 ;
      RECT 19.680 60.640 19.850 61.515 ;
      RECT 21.340 60.640 21.510 61.515 ;
      RECT 23.000 60.640 23.170 61.515 ;
      RECT 24.660 60.640 24.830 61.515 ;
      RECT 26.320 60.640 26.490 61.515 ;
      RECT 38.020 60.970 38.190 97.570 ;
      RECT 0.580 61.515 27.200 61.685 ;
      RECT 0.700 61.685 0.870 66.515 ;
      RECT 28.625 62.360 28.795 63.160 ;
      RECT 30.225 62.360 31.120 63.160 ;
      RECT 3.080 63.080 3.250 64.690 ;
      RECT 6.400 63.080 6.570 64.690 ;
      RECT 9.720 63.080 9.890 64.690 ;
      RECT 13.040 63.080 13.210 64.690 ;
      RECT 16.360 63.080 16.530 64.690 ;
      RECT 19.680 63.080 19.850 64.690 ;
      RECT 23.000 63.080 23.170 64.690 ;
      RECT 26.320 63.080 26.490 64.690 ;
      RECT 38.190 63.080 42.565 65.970 ;
      RECT 28.625 63.160 31.290 63.410 ;
      RECT 47.355 63.330 49.190 64.440 ;
      RECT 29.415 63.410 29.585 65.330 ;
      RECT 31.120 63.410 31.290 99.015 ;
      RECT 27.715 63.720 27.885 65.330 ;
      RECT 42.565 63.720 43.455 65.330 ;
      RECT 45.970 63.720 47.355 64.050 ;
      RECT 45.970 64.050 46.140 68.720 ;
      RECT 2.250 65.640 2.420 66.515 ;
      RECT 5.570 65.640 5.740 66.515 ;
      RECT 8.890 65.640 9.060 66.515 ;
      RECT 12.210 65.640 12.380 66.515 ;
      RECT 15.530 65.640 15.700 66.515 ;
      RECT 18.850 65.640 19.020 66.515 ;
      RECT 22.170 65.640 22.340 66.515 ;
      RECT 25.490 65.640 25.660 66.515 ;
      RECT 0.580 66.515 27.200 66.685 ;
      RECT 0.700 66.685 0.870 71.515 ;
      RECT 28.625 67.360 28.795 68.160 ;
      RECT 30.225 67.360 31.120 68.160 ;
      RECT 3.910 68.080 4.080 69.690 ;
      RECT 10.550 68.080 10.720 69.690 ;
      RECT 17.190 68.080 17.360 69.690 ;
      RECT 23.830 68.080 24.000 69.690 ;
      RECT 38.190 68.080 42.565 70.970 ;
      RECT 28.625 68.160 31.120 68.410 ;
      RECT 47.355 68.330 49.190 69.440 ;
      RECT 29.415 68.410 29.585 70.330 ;
      RECT 27.715 68.720 27.885 70.330 ;
      RECT 42.565 68.720 43.455 70.330 ;
      RECT 45.970 68.720 47.355 69.050 ;
      RECT 45.970 69.050 46.140 73.720 ;
      RECT 3.080 70.640 3.250 71.515 ;
      RECT 9.720 70.640 9.890 71.515 ;
      RECT 16.360 70.640 16.530 71.515 ;
      RECT 23.000 70.640 23.170 71.515 ;
      RECT 0.580 71.515 27.200 71.685 ;
      RECT 0.700 71.685 0.870 76.515 ;
      RECT 28.625 72.360 28.795 73.160 ;
      RECT 30.225 72.360 31.120 73.160 ;
      RECT 4.740 73.080 4.910 74.690 ;
      RECT 18.020 73.080 18.190 74.690 ;
      RECT 38.190 73.080 42.565 75.970 ;
      RECT 28.625 73.160 31.120 73.410 ;
      RECT 47.355 73.330 49.190 74.440 ;
      RECT 29.415 73.410 29.585 75.330 ;
      RECT 27.715 73.720 27.885 75.330 ;
      RECT 42.565 73.720 43.455 75.330 ;
      RECT 45.970 73.720 47.355 74.050 ;
      RECT 45.970 74.050 46.140 78.720 ;
      RECT 3.910 75.640 4.080 76.515 ;
      RECT 17.190 75.640 17.360 76.515 ;
      RECT 0.580 76.515 27.200 76.685 ;
      RECT 0.700 76.685 0.870 99.015 ;
      RECT 28.625 77.360 28.795 78.160 ;
      RECT 30.225 77.360 31.120 78.160 ;
      RECT 5.570 78.080 5.740 79.690 ;
      RECT 38.190 78.080 42.565 80.970 ;
      RECT 28.625 78.160 31.120 78.410 ;
      RECT 47.355 78.330 49.190 79.440 ;
      RECT 29.415 78.410 29.585 80.330 ;
      RECT 27.715 78.720 27.885 80.330 ;
      RECT 42.565 78.720 43.455 80.330 ;
      RECT 45.970 78.720 47.355 79.050 ;
      RECT 45.970 79.050 46.140 79.880 ;
      RECT 4.740 80.640 4.910 80.970 ;
      RECT 28.625 82.360 28.795 82.690 ;
      RECT 30.225 82.360 31.120 83.080 ;
      RECT 29.415 83.080 31.120 83.410 ;
      RECT 39.485 83.080 39.655 83.410 ;
      RECT 30.565 83.410 31.120 89.170 ;
      RECT 40.185 83.720 40.355 89.170 ;
      RECT 38.190 84.360 39.055 84.690 ;
      RECT 39.485 85.640 40.185 85.970 ;
      RECT 38.190 86.920 39.055 87.250 ;
      RECT 39.485 88.200 40.185 88.530 ;
      RECT 0.870 88.845 9.245 90.455 ;
      RECT 29.415 89.480 29.585 89.810 ;
      RECT 38.190 89.480 39.055 89.810 ;
      RECT 9.245 89.485 10.045 89.815 ;
      RECT 29.415 91.170 29.585 91.250 ;
      RECT 39.485 91.170 39.655 91.500 ;
      RECT 29.415 91.250 31.120 91.500 ;
      RECT 30.565 91.500 31.120 97.260 ;
      RECT 40.185 91.810 40.355 97.260 ;
      RECT 38.190 92.450 39.055 92.780 ;
      RECT 39.485 93.730 40.185 94.060 ;
      RECT 38.190 95.010 39.055 95.340 ;
      RECT 39.485 96.290 40.185 96.620 ;
      RECT 0.870 96.935 9.245 99.015 ;
      RECT 29.415 97.570 29.585 97.900 ;
      RECT 38.020 97.570 38.885 97.840 ;
      RECT 38.885 97.570 39.055 97.900 ;
      RECT 9.245 97.575 10.045 97.905 ;
      RECT 0.580 99.015 31.410 99.185 ;
      RECT 0.700 99.185 0.870 99.265 ;
      RECT 31.120 99.185 31.290 99.265 ;
    LAYER met1 ;
      RECT 1.375 0.260 1.635 13.720 ;
      RECT 1.635 0.680 2.465 13.720 ;
      RECT 2.465 1.100 3.295 13.720 ;
      RECT 3.295 1.520 4.125 13.720 ;
      RECT 4.125 1.940 4.955 13.720 ;
      RECT 4.955 2.360 5.785 13.720 ;
      RECT 5.785 2.780 6.615 13.720 ;
      RECT 6.615 3.200 7.445 13.720 ;
      RECT 7.445 3.620 8.275 13.720 ;
      RECT 8.275 4.040 9.105 13.720 ;
      RECT 9.105 4.460 9.935 13.720 ;
      RECT 9.935 4.880 10.765 13.720 ;
      RECT 10.765 5.300 11.595 13.720 ;
      RECT 11.595 5.720 12.425 13.720 ;
      RECT 12.425 6.140 13.255 13.720 ;
      RECT 13.255 6.560 14.085 13.720 ;
      RECT 14.085 6.980 14.915 7.400 ;
      RECT 14.085 7.400 15.745 7.820 ;
      RECT 14.085 7.820 16.575 8.240 ;
      RECT 14.085 8.240 17.405 8.660 ;
      RECT 14.085 8.660 18.235 9.080 ;
      RECT 14.085 9.080 19.065 9.500 ;
      RECT 14.085 9.500 19.895 9.920 ;
      RECT 14.085 9.920 20.725 10.340 ;
      RECT 14.085 10.340 21.555 10.760 ;
      RECT 14.085 10.760 22.385 11.180 ;
      RECT 14.085 11.180 23.215 11.600 ;
      RECT 14.085 11.600 24.045 12.020 ;
      RECT 14.085 12.020 24.875 12.440 ;
      RECT 14.085 12.440 25.705 12.860 ;
      RECT 14.085 12.860 26.535 13.720 ;
      RECT 1.175 26.320 26.335 27.180 ;
      RECT 26.335 26.860 26.735 27.600 ;
      RECT 2.005 27.180 26.335 27.600 ;
      RECT 2.835 27.600 26.735 28.020 ;
      RECT 3.665 28.020 26.735 28.440 ;
      RECT 4.495 28.440 26.735 28.860 ;
      RECT 5.325 28.860 26.735 29.280 ;
      RECT 6.155 29.280 26.735 29.700 ;
      RECT 6.985 29.700 26.735 30.120 ;
      RECT 7.815 30.120 26.735 30.540 ;
      RECT 8.645 30.540 26.735 30.960 ;
      RECT 9.475 30.960 26.735 31.380 ;
      RECT 10.305 31.380 26.735 31.800 ;
      RECT 11.135 31.800 26.735 32.220 ;
      RECT 11.965 32.220 26.735 32.640 ;
      RECT 12.795 32.640 26.735 34.000 ;
      RECT 12.365 34.000 26.735 34.420 ;
      RECT 11.535 34.420 26.735 34.840 ;
      RECT 10.705 34.840 26.735 35.260 ;
      RECT 9.875 35.260 26.735 35.680 ;
      RECT 9.045 35.680 26.735 36.100 ;
      RECT 8.215 36.100 26.735 36.520 ;
      RECT 7.385 36.520 26.735 36.940 ;
      RECT 6.555 36.940 26.735 37.360 ;
      RECT 5.725 37.360 26.735 37.780 ;
      RECT 4.895 37.780 26.735 38.200 ;
      RECT 4.065 38.200 26.735 38.620 ;
      RECT 3.235 38.620 26.735 39.040 ;
      RECT 2.405 39.040 26.735 39.460 ;
      RECT 1.575 39.460 26.735 40.320 ;
      RECT 1.375 52.920 26.535 53.570 ;
      RECT -0.335 54.085 -0.075 54.405 ;
      RECT -0.550 55.975 32.600 56.295 ;
      RECT 49.145 55.975 49.405 59.045 ;
      RECT 37.975 56.940 38.235 84.365 ;
      RECT 45.925 56.940 46.185 57.765 ;
      RECT 45.720 57.765 47.570 58.025 ;
      RECT 45.925 58.025 47.570 58.335 ;
      RECT 2.205 58.085 2.465 59.685 ;
      RECT 3.865 58.085 4.125 59.685 ;
      RECT 5.525 58.085 5.785 59.685 ;
      RECT 7.185 58.085 7.445 59.685 ;
      RECT 8.845 58.085 9.105 59.685 ;
      RECT 10.505 58.085 10.765 59.685 ;
      RECT 12.165 58.085 12.425 59.685 ;
      RECT 13.825 58.085 14.085 59.685 ;
      RECT 15.485 58.085 15.745 59.685 ;
      RECT 17.145 58.085 17.405 59.685 ;
      RECT 18.805 58.085 19.065 59.685 ;
      RECT 20.465 58.085 20.725 59.685 ;
      RECT 22.125 58.085 22.385 59.685 ;
      RECT 23.785 58.085 24.045 59.685 ;
      RECT 25.445 58.085 25.705 59.685 ;
      RECT 27.105 58.085 27.365 59.685 ;
      RECT 38.235 58.085 42.640 60.965 ;
      RECT 45.925 58.335 49.145 59.045 ;
      RECT 49.405 58.365 49.610 58.625 ;
      RECT 27.365 58.725 27.670 59.685 ;
      RECT 27.670 58.725 27.930 60.005 ;
      RECT 29.370 58.725 30.440 60.005 ;
      RECT 42.640 58.725 43.500 60.325 ;
      RECT 45.925 59.045 46.185 62.765 ;
      RECT 47.310 59.045 49.405 59.435 ;
      RECT 37.770 59.395 37.975 59.655 ;
      RECT 48.460 59.435 49.405 60.325 ;
      RECT 27.670 60.005 30.180 60.325 ;
      RECT 30.180 60.005 30.440 62.685 ;
      RECT 28.580 60.325 28.840 62.685 ;
      RECT 49.145 60.325 49.405 64.045 ;
      RECT 1.375 60.645 1.635 60.965 ;
      RECT 3.035 60.645 3.295 60.965 ;
      RECT 4.695 60.645 4.955 60.965 ;
      RECT 6.355 60.645 6.615 60.965 ;
      RECT 8.015 60.645 8.275 60.965 ;
      RECT 9.675 60.645 9.935 60.965 ;
      RECT 11.335 60.645 11.595 60.965 ;
      RECT 12.995 60.645 13.255 60.965 ;
      RECT 14.655 60.645 14.915 60.965 ;
      RECT 16.315 60.645 16.575 60.965 ;
      RECT 17.975 60.645 18.235 60.965 ;
      RECT 19.635 60.645 19.895 60.965 ;
      RECT 21.295 60.645 21.555 60.965 ;
      RECT 22.955 60.645 23.215 60.965 ;
      RECT 24.615 60.645 24.875 60.965 ;
      RECT 26.275 60.645 26.535 60.965 ;
      RECT 45.720 62.765 47.570 63.025 ;
      RECT 45.925 63.025 47.570 63.335 ;
      RECT 3.035 63.085 3.295 64.685 ;
      RECT 6.355 63.085 6.615 64.685 ;
      RECT 9.675 63.085 9.935 64.685 ;
      RECT 12.995 63.085 13.255 64.685 ;
      RECT 16.315 63.085 16.575 64.685 ;
      RECT 19.635 63.085 19.895 64.685 ;
      RECT 22.955 63.085 23.215 64.685 ;
      RECT 26.275 63.085 26.535 64.685 ;
      RECT 38.235 63.085 42.640 65.965 ;
      RECT 45.925 63.335 49.145 64.045 ;
      RECT 49.405 63.365 49.610 63.625 ;
      RECT 27.670 63.725 27.930 65.005 ;
      RECT 29.370 63.725 30.440 65.005 ;
      RECT 42.640 63.725 43.500 65.325 ;
      RECT 45.925 64.045 46.185 67.765 ;
      RECT 47.310 64.045 49.405 64.435 ;
      RECT 37.770 64.395 37.975 64.655 ;
      RECT 48.460 64.435 49.405 65.325 ;
      RECT 27.670 65.005 30.180 65.325 ;
      RECT 30.180 65.005 30.440 67.685 ;
      RECT 28.580 65.325 28.840 67.685 ;
      RECT 49.145 65.325 49.405 74.045 ;
      RECT 2.205 65.645 2.465 65.965 ;
      RECT 5.525 65.645 5.785 65.965 ;
      RECT 8.845 65.645 9.105 65.965 ;
      RECT 12.165 65.645 12.425 65.965 ;
      RECT 15.485 65.645 15.745 65.965 ;
      RECT 18.805 65.645 19.065 65.965 ;
      RECT 22.125 65.645 22.385 65.965 ;
      RECT 25.445 65.645 25.705 65.965 ;
      RECT 45.720 67.765 47.570 68.025 ;
      RECT 45.925 68.025 47.570 68.335 ;
      RECT 3.865 68.085 4.125 69.685 ;
      RECT 10.505 68.085 10.765 69.685 ;
      RECT 17.145 68.085 17.405 69.685 ;
      RECT 23.785 68.085 24.045 69.685 ;
      RECT 38.235 68.085 42.640 70.965 ;
      RECT 45.925 68.335 47.310 69.045 ;
      RECT 47.310 68.335 48.460 69.435 ;
      RECT 48.460 68.335 49.145 70.325 ;
      RECT 49.405 68.365 49.610 68.625 ;
      RECT 27.670 68.725 27.930 70.005 ;
      RECT 29.370 68.725 30.440 70.005 ;
      RECT 42.640 68.725 43.500 70.325 ;
      RECT 45.925 69.045 46.185 72.765 ;
      RECT 37.770 69.395 37.975 69.655 ;
      RECT 27.670 70.005 30.180 70.325 ;
      RECT 30.180 70.005 30.440 72.685 ;
      RECT 28.580 70.325 28.840 72.685 ;
      RECT 3.035 70.645 3.295 70.965 ;
      RECT 9.675 70.645 9.935 70.965 ;
      RECT 16.315 70.645 16.575 70.965 ;
      RECT 22.955 70.645 23.215 70.965 ;
      RECT 45.720 72.765 47.570 73.025 ;
      RECT 45.925 73.025 47.570 73.335 ;
      RECT 4.695 73.085 4.955 74.685 ;
      RECT 17.975 73.085 18.235 74.685 ;
      RECT 38.235 73.085 42.640 75.965 ;
      RECT 45.925 73.335 49.145 74.045 ;
      RECT 49.405 73.365 49.610 73.625 ;
      RECT 27.670 73.725 27.930 75.005 ;
      RECT 29.370 73.725 30.440 75.005 ;
      RECT 42.640 73.725 43.500 75.325 ;
      RECT 45.925 74.045 46.185 77.765 ;
      RECT 47.310 74.045 49.405 74.435 ;
      RECT 37.770 74.395 37.975 74.655 ;
      RECT 48.460 74.435 49.405 75.325 ;
      RECT 27.670 75.005 30.180 75.325 ;
      RECT 30.180 75.005 30.440 77.685 ;
      RECT 28.580 75.325 28.840 77.685 ;
      RECT 49.145 75.325 49.405 79.045 ;
      RECT 3.865 75.645 4.125 75.965 ;
      RECT 17.145 75.645 17.405 75.965 ;
      RECT 45.720 77.765 47.570 78.025 ;
      RECT 45.925 78.025 47.570 78.335 ;
      RECT 5.525 78.085 5.785 79.685 ;
      RECT 38.235 78.085 42.640 80.965 ;
      RECT 45.925 78.335 49.145 79.045 ;
      RECT 49.405 78.365 49.610 78.625 ;
      RECT 27.670 78.725 27.930 80.005 ;
      RECT 29.370 78.725 30.440 80.005 ;
      RECT 42.640 78.725 43.500 80.325 ;
      RECT 45.925 79.045 46.185 79.875 ;
      RECT 47.310 79.045 49.405 79.435 ;
      RECT 37.770 79.395 37.975 79.655 ;
      RECT 48.460 79.435 48.720 80.325 ;
      RECT 48.720 79.435 49.405 79.875 ;
      RECT 27.670 80.005 30.180 80.325 ;
      RECT 30.180 80.005 30.440 82.685 ;
      RECT 28.580 80.325 28.840 82.685 ;
      RECT 4.695 80.645 4.955 80.965 ;
      RECT 39.440 83.085 39.700 89.810 ;
      RECT 30.520 83.725 30.780 89.165 ;
      RECT 39.700 83.725 40.400 89.165 ;
      RECT 37.975 84.365 39.440 84.685 ;
      RECT 37.770 84.395 37.975 84.655 ;
      RECT 37.975 84.685 38.235 86.925 ;
      RECT 37.975 86.925 39.440 87.245 ;
      RECT 37.770 86.955 37.975 87.215 ;
      RECT 37.975 87.245 38.235 89.485 ;
      RECT 1.400 88.850 9.320 90.450 ;
      RECT 29.370 89.485 29.630 89.805 ;
      RECT 37.975 89.485 39.440 89.805 ;
      RECT 9.320 89.490 10.090 89.810 ;
      RECT 37.770 89.515 37.975 89.775 ;
      RECT 37.975 89.805 38.235 92.455 ;
      RECT 39.440 91.175 39.700 97.900 ;
      RECT 30.520 91.815 30.780 97.255 ;
      RECT 39.700 91.815 40.400 97.255 ;
      RECT 37.975 92.455 39.440 92.775 ;
      RECT 37.770 92.485 37.975 92.745 ;
      RECT 37.975 92.775 38.235 95.015 ;
      RECT 37.975 95.015 39.440 95.335 ;
      RECT 37.770 95.045 37.975 95.305 ;
      RECT 37.975 95.335 38.235 97.575 ;
      RECT 1.375 96.940 9.320 97.260 ;
      RECT 29.370 97.575 29.630 97.895 ;
      RECT 37.975 97.575 38.840 97.865 ;
      RECT 38.840 97.575 39.440 97.895 ;
      RECT 9.830 97.580 10.090 97.900 ;
      RECT 37.770 97.605 37.975 97.865 ;
    LAYER met2 ;
      RECT -1.765 0.280 -1.395 0.290 ;
      RECT 27.050 0.280 27.420 0.560 ;
      RECT -1.765 0.290 12.965 0.550 ;
      RECT 12.965 0.290 27.050 0.560 ;
      RECT -1.765 0.550 -1.395 0.560 ;
      RECT 2.175 0.550 12.965 0.970 ;
      RECT 12.965 0.560 26.590 0.980 ;
      RECT 3.005 0.970 12.965 1.390 ;
      RECT 12.965 0.980 25.760 1.400 ;
      RECT 3.835 1.390 12.965 1.810 ;
      RECT 12.965 1.400 24.930 1.820 ;
      RECT 4.665 1.810 12.965 2.230 ;
      RECT 12.965 1.820 24.100 2.240 ;
      RECT 5.495 2.230 12.965 2.650 ;
      RECT 12.965 2.240 23.270 2.660 ;
      RECT 6.325 2.650 12.965 3.070 ;
      RECT 12.965 2.660 22.440 3.080 ;
      RECT 7.155 3.070 12.965 3.490 ;
      RECT 12.965 3.080 21.610 3.500 ;
      RECT 7.985 3.490 12.965 3.910 ;
      RECT 12.965 3.500 20.780 3.920 ;
      RECT 8.815 3.910 12.965 4.330 ;
      RECT 12.965 3.920 15.800 6.440 ;
      RECT 15.800 3.920 16.630 6.020 ;
      RECT 16.630 3.920 17.460 5.600 ;
      RECT 17.460 3.920 18.290 5.180 ;
      RECT 18.290 3.920 19.120 4.760 ;
      RECT 19.120 3.920 19.950 4.340 ;
      RECT 9.645 4.330 10.475 4.750 ;
      RECT 10.475 4.330 11.305 5.170 ;
      RECT 11.305 4.330 12.135 5.590 ;
      RECT 12.135 4.330 12.965 6.010 ;
      RECT 12.965 6.440 15.775 7.420 ;
      RECT 12.940 7.420 15.775 7.840 ;
      RECT 12.110 7.840 15.775 8.260 ;
      RECT 15.775 7.850 16.605 8.260 ;
      RECT 11.280 8.260 16.605 8.270 ;
      RECT 11.280 8.270 17.435 8.690 ;
      RECT 10.450 8.680 11.280 9.100 ;
      RECT 11.280 8.690 18.265 9.100 ;
      RECT 9.620 9.100 18.265 9.520 ;
      RECT 18.265 9.110 19.095 9.520 ;
      RECT 8.790 9.520 19.095 9.940 ;
      RECT 19.095 9.530 19.925 9.940 ;
      RECT 7.960 9.940 19.925 10.360 ;
      RECT 19.925 9.950 20.755 10.360 ;
      RECT 7.130 10.360 20.755 10.370 ;
      RECT 7.130 10.370 21.585 10.790 ;
      RECT 6.300 10.780 7.130 11.200 ;
      RECT 7.130 10.790 22.415 11.200 ;
      RECT 5.470 11.200 22.415 11.620 ;
      RECT 22.415 11.210 23.245 11.620 ;
      RECT 4.640 11.620 23.245 11.630 ;
      RECT 4.640 11.630 24.075 12.050 ;
      RECT 3.810 12.040 4.640 12.460 ;
      RECT 4.640 12.050 24.905 12.460 ;
      RECT 2.980 12.460 24.905 12.880 ;
      RECT 24.905 12.470 25.735 12.880 ;
      RECT 2.150 12.880 2.520 13.160 ;
      RECT 2.520 12.880 25.735 12.890 ;
      RECT 2.520 12.890 26.565 13.150 ;
      RECT 1.145 26.890 26.765 27.150 ;
      RECT 1.975 27.150 25.935 27.570 ;
      RECT 2.805 27.570 25.105 27.990 ;
      RECT 3.635 27.990 24.275 28.410 ;
      RECT 4.465 28.410 23.445 28.830 ;
      RECT 5.295 28.830 22.615 29.250 ;
      RECT 6.125 29.250 21.785 29.670 ;
      RECT 6.955 29.670 20.955 30.090 ;
      RECT 7.785 30.090 20.125 30.510 ;
      RECT 8.615 30.510 19.295 30.930 ;
      RECT 9.445 30.930 18.465 31.350 ;
      RECT 10.275 31.350 17.635 31.770 ;
      RECT 11.105 31.770 16.805 32.190 ;
      RECT 11.935 32.190 15.975 32.610 ;
      RECT 12.765 32.610 15.145 34.030 ;
      RECT 12.335 34.030 15.575 34.450 ;
      RECT 11.505 34.450 16.405 34.870 ;
      RECT 10.675 34.870 17.235 35.290 ;
      RECT 9.845 35.290 18.065 35.710 ;
      RECT 9.015 35.710 18.895 36.130 ;
      RECT 8.185 36.130 19.725 36.550 ;
      RECT 7.355 36.550 20.555 36.970 ;
      RECT 6.525 36.970 21.385 37.390 ;
      RECT 5.695 37.390 22.215 37.810 ;
      RECT 4.865 37.810 23.045 38.230 ;
      RECT 4.035 38.230 23.875 38.650 ;
      RECT 3.205 38.650 24.705 39.070 ;
      RECT 2.375 39.070 25.535 39.490 ;
      RECT 1.545 39.490 26.365 39.750 ;
      RECT 1.345 53.225 1.665 53.595 ;
      RECT 1.665 53.270 26.590 53.550 ;
      RECT -2.440 54.060 -2.120 54.115 ;
      RECT -0.365 54.060 -0.045 54.430 ;
      RECT -2.440 54.115 -0.365 54.375 ;
      RECT -2.440 54.375 -2.120 54.430 ;
      RECT -2.440 55.950 -2.120 56.005 ;
      RECT -0.210 55.950 0.110 56.005 ;
      RECT 3.790 55.950 4.110 56.005 ;
      RECT 7.790 55.950 8.110 56.005 ;
      RECT 11.790 55.950 12.110 56.005 ;
      RECT 15.790 55.950 16.110 56.005 ;
      RECT 19.790 55.950 20.110 56.005 ;
      RECT 23.790 55.950 24.110 56.005 ;
      RECT 27.790 55.950 28.110 56.005 ;
      RECT 31.790 55.950 32.110 56.005 ;
      RECT 49.115 55.950 49.435 56.320 ;
      RECT -2.440 56.005 49.115 56.265 ;
      RECT -2.440 56.265 -2.120 56.320 ;
      RECT -0.210 56.265 0.110 56.320 ;
      RECT 3.790 56.265 4.110 56.320 ;
      RECT 7.790 56.265 8.110 56.320 ;
      RECT 11.790 56.265 12.110 56.320 ;
      RECT 15.790 56.265 16.110 56.320 ;
      RECT 19.790 56.265 20.110 56.320 ;
      RECT 23.790 56.265 24.110 56.320 ;
      RECT 27.790 56.265 28.110 56.320 ;
      RECT 31.790 56.265 32.110 56.320 ;
      RECT 2.175 58.060 2.495 59.710 ;
      RECT 3.835 58.060 4.155 59.710 ;
      RECT 5.495 58.060 5.815 59.710 ;
      RECT 7.155 58.060 7.475 59.710 ;
      RECT 8.815 58.060 9.135 59.710 ;
      RECT 10.475 58.060 10.795 59.710 ;
      RECT 12.135 58.060 12.455 59.710 ;
      RECT 13.795 58.060 14.115 59.710 ;
      RECT 15.455 58.060 15.775 59.710 ;
      RECT 17.115 58.060 17.435 59.710 ;
      RECT 18.775 58.060 19.095 59.710 ;
      RECT 20.435 58.060 20.755 59.710 ;
      RECT 22.095 58.060 22.415 59.710 ;
      RECT 23.755 58.060 24.075 59.710 ;
      RECT 25.415 58.060 25.735 59.710 ;
      RECT 27.075 58.060 27.395 58.700 ;
      RECT 27.075 58.700 27.960 58.755 ;
      RECT 29.340 58.700 30.470 58.755 ;
      RECT 32.540 58.700 32.860 58.755 ;
      RECT 38.810 58.700 39.130 60.350 ;
      RECT 27.075 58.755 38.810 59.015 ;
      RECT 27.075 59.015 30.470 59.710 ;
      RECT 31.840 59.015 32.860 60.035 ;
      RECT 27.640 59.710 30.470 60.035 ;
      RECT 43.210 59.980 43.530 60.035 ;
      RECT 48.430 59.980 48.750 60.350 ;
      RECT 27.640 60.035 38.810 60.295 ;
      RECT 43.210 60.035 48.430 60.295 ;
      RECT 27.640 60.295 29.660 60.350 ;
      RECT 31.840 60.295 32.160 60.350 ;
      RECT 43.210 60.295 43.530 60.350 ;
      RECT 1.345 60.620 1.665 60.990 ;
      RECT 3.005 60.620 3.325 60.990 ;
      RECT 4.665 60.620 4.985 60.990 ;
      RECT 6.325 60.620 6.645 60.990 ;
      RECT 7.985 60.620 8.305 60.990 ;
      RECT 9.645 60.620 9.965 60.990 ;
      RECT 11.305 60.620 11.625 60.990 ;
      RECT 12.965 60.620 13.285 60.990 ;
      RECT 14.625 60.620 14.945 60.990 ;
      RECT 16.285 60.620 16.605 60.990 ;
      RECT 17.945 60.620 18.265 60.990 ;
      RECT 19.605 60.620 19.925 60.990 ;
      RECT 21.265 60.620 21.585 60.990 ;
      RECT 22.925 60.620 23.245 60.990 ;
      RECT 24.585 60.620 24.905 60.990 ;
      RECT 26.245 60.620 26.565 60.990 ;
      RECT 3.005 62.215 4.155 62.585 ;
      RECT 6.325 62.215 7.475 62.585 ;
      RECT 9.645 62.215 10.795 62.585 ;
      RECT 12.965 62.215 14.115 62.585 ;
      RECT 16.285 62.215 17.435 62.585 ;
      RECT 19.605 62.215 20.755 62.585 ;
      RECT 22.925 62.215 24.075 62.585 ;
      RECT 26.245 62.215 27.395 62.585 ;
      RECT 3.005 62.585 3.325 64.710 ;
      RECT 6.325 62.585 6.645 64.710 ;
      RECT 9.645 62.585 9.965 64.710 ;
      RECT 12.965 62.585 13.285 64.710 ;
      RECT 16.285 62.585 16.605 64.710 ;
      RECT 19.605 62.585 19.925 64.710 ;
      RECT 22.925 62.585 23.245 64.710 ;
      RECT 26.245 62.585 26.565 64.710 ;
      RECT 27.640 63.700 27.960 63.755 ;
      RECT 29.340 63.700 30.470 63.755 ;
      RECT 33.940 63.700 34.260 63.755 ;
      RECT 38.810 63.700 39.130 65.350 ;
      RECT 27.640 63.755 38.810 64.015 ;
      RECT 27.640 64.015 30.470 65.035 ;
      RECT 33.240 64.015 34.260 65.035 ;
      RECT 43.210 64.980 43.530 65.035 ;
      RECT 48.430 64.980 48.750 65.350 ;
      RECT 27.640 65.035 38.810 65.295 ;
      RECT 43.210 65.035 48.430 65.295 ;
      RECT 27.640 65.295 29.660 65.350 ;
      RECT 33.240 65.295 33.560 65.350 ;
      RECT 43.210 65.295 43.530 65.350 ;
      RECT 2.175 65.620 2.495 65.990 ;
      RECT 5.495 65.620 5.815 65.990 ;
      RECT 8.815 65.620 9.135 65.990 ;
      RECT 12.135 65.620 12.455 65.990 ;
      RECT 15.455 65.620 15.775 65.990 ;
      RECT 18.775 65.620 19.095 65.990 ;
      RECT 22.095 65.620 22.415 65.990 ;
      RECT 25.415 65.620 25.735 65.990 ;
      RECT 3.835 67.215 4.155 67.270 ;
      RECT 6.325 67.215 6.645 67.585 ;
      RECT 10.475 67.215 10.795 67.270 ;
      RECT 12.965 67.215 13.285 67.585 ;
      RECT 17.115 67.215 17.435 67.270 ;
      RECT 19.605 67.215 19.925 67.585 ;
      RECT 23.755 67.215 24.075 67.270 ;
      RECT 26.245 67.215 26.565 67.585 ;
      RECT 3.835 67.270 6.325 67.530 ;
      RECT 10.475 67.270 12.965 67.530 ;
      RECT 17.115 67.270 19.605 67.530 ;
      RECT 23.755 67.270 26.245 67.530 ;
      RECT 3.835 67.530 4.155 69.710 ;
      RECT 10.475 67.530 10.795 69.710 ;
      RECT 17.115 67.530 17.435 69.710 ;
      RECT 23.755 67.530 24.075 69.710 ;
      RECT 27.640 68.700 27.960 68.755 ;
      RECT 29.340 68.700 30.470 68.755 ;
      RECT 35.340 68.700 35.660 68.755 ;
      RECT 38.810 68.700 39.130 70.350 ;
      RECT 27.640 68.755 38.810 69.015 ;
      RECT 27.640 69.015 30.470 70.035 ;
      RECT 34.640 69.015 35.660 70.035 ;
      RECT 43.210 69.980 43.530 70.035 ;
      RECT 48.430 69.980 48.750 70.350 ;
      RECT 27.640 70.035 38.810 70.295 ;
      RECT 43.210 70.035 48.430 70.295 ;
      RECT 27.640 70.295 29.660 70.350 ;
      RECT 34.640 70.295 34.960 70.350 ;
      RECT 43.210 70.295 43.530 70.350 ;
      RECT 3.005 70.620 3.325 70.990 ;
      RECT 9.645 70.620 9.965 70.990 ;
      RECT 16.285 70.620 16.605 70.990 ;
      RECT 22.925 70.620 23.245 70.990 ;
      RECT 4.665 72.215 4.985 72.270 ;
      RECT 10.475 72.215 10.795 72.585 ;
      RECT 17.945 72.215 18.265 72.270 ;
      RECT 23.755 72.215 24.075 72.585 ;
      RECT 4.665 72.270 10.475 72.530 ;
      RECT 17.945 72.270 23.755 72.530 ;
      RECT 4.665 72.530 4.985 74.710 ;
      RECT 17.945 72.530 18.265 74.710 ;
      RECT 27.640 73.700 27.960 73.755 ;
      RECT 29.340 73.700 30.470 73.755 ;
      RECT 36.740 73.700 37.060 73.755 ;
      RECT 38.810 73.700 39.130 75.350 ;
      RECT 27.640 73.755 38.810 74.015 ;
      RECT 27.640 74.015 30.470 75.035 ;
      RECT 36.040 74.015 37.060 75.035 ;
      RECT 43.210 74.980 43.530 75.035 ;
      RECT 48.430 74.980 48.750 75.350 ;
      RECT 27.640 75.035 38.810 75.295 ;
      RECT 43.210 75.035 48.430 75.295 ;
      RECT 27.640 75.295 29.660 75.350 ;
      RECT 36.040 75.295 36.360 75.350 ;
      RECT 43.210 75.295 43.530 75.350 ;
      RECT 3.835 75.620 4.155 75.990 ;
      RECT 17.115 75.620 17.435 75.990 ;
      RECT 5.495 77.215 5.815 77.270 ;
      RECT 17.945 77.215 18.265 77.585 ;
      RECT 5.495 77.270 17.945 77.530 ;
      RECT 5.495 77.530 5.815 79.710 ;
      RECT 27.640 78.700 27.960 78.755 ;
      RECT 29.340 78.700 30.470 78.755 ;
      RECT 38.140 78.700 39.130 79.015 ;
      RECT 27.640 78.755 38.140 79.015 ;
      RECT 27.640 79.015 30.470 80.035 ;
      RECT 37.440 79.015 38.810 80.295 ;
      RECT 38.810 79.015 39.130 80.350 ;
      RECT 43.210 79.980 43.530 80.035 ;
      RECT 48.430 79.980 48.750 80.350 ;
      RECT 27.640 80.035 37.440 80.295 ;
      RECT 43.210 80.035 48.430 80.295 ;
      RECT 27.640 80.295 29.660 80.350 ;
      RECT 37.440 80.295 37.760 80.350 ;
      RECT 43.210 80.295 43.530 80.350 ;
      RECT 4.665 80.620 4.985 80.990 ;
      RECT 30.490 83.700 30.810 83.755 ;
      RECT 31.840 83.700 32.160 83.755 ;
      RECT 40.110 83.700 40.430 89.190 ;
      RECT 30.490 83.755 40.110 84.015 ;
      RECT 30.490 84.015 30.810 85.035 ;
      RECT 31.840 84.015 32.160 85.035 ;
      RECT 33.240 84.015 33.560 85.035 ;
      RECT 30.490 85.035 40.110 85.295 ;
      RECT 30.490 85.295 30.810 86.315 ;
      RECT 33.240 85.295 33.560 86.315 ;
      RECT 34.640 85.295 34.960 86.315 ;
      RECT 30.490 86.315 40.110 86.575 ;
      RECT 30.490 86.575 30.810 87.595 ;
      RECT 34.640 86.575 34.960 87.595 ;
      RECT 36.040 86.575 36.360 87.595 ;
      RECT 30.490 87.595 40.110 87.855 ;
      RECT 30.490 87.855 30.810 88.875 ;
      RECT 36.040 87.855 36.360 88.875 ;
      RECT 37.440 87.855 37.760 88.875 ;
      RECT -1.740 88.825 -1.420 88.880 ;
      RECT 1.900 88.825 2.220 90.475 ;
      RECT 30.490 88.875 40.110 89.190 ;
      RECT -1.740 88.880 1.900 89.140 ;
      RECT -1.740 89.140 -1.420 90.105 ;
      RECT 30.490 89.190 39.730 89.460 ;
      RECT 29.340 89.460 39.410 89.780 ;
      RECT 39.410 89.460 39.730 89.835 ;
      RECT 9.800 89.465 10.120 89.520 ;
      RECT 9.800 89.520 29.340 89.780 ;
      RECT 9.800 89.780 10.120 89.835 ;
      RECT 29.340 89.780 29.660 89.830 ;
      RECT -2.440 90.105 -1.420 90.160 ;
      RECT -2.440 90.160 1.900 90.420 ;
      RECT -2.440 90.420 -2.120 90.475 ;
      RECT 30.490 91.790 30.810 91.845 ;
      RECT 32.540 91.790 32.860 91.845 ;
      RECT 40.110 91.790 40.430 97.280 ;
      RECT 30.490 91.845 40.110 92.105 ;
      RECT 30.490 92.105 30.810 93.125 ;
      RECT 32.540 92.105 32.860 93.125 ;
      RECT 33.940 92.105 34.260 93.125 ;
      RECT 30.490 93.125 40.110 93.385 ;
      RECT 30.490 93.385 30.810 94.405 ;
      RECT 33.940 93.385 34.260 94.405 ;
      RECT 35.340 93.385 35.660 94.405 ;
      RECT 30.490 94.405 40.110 94.665 ;
      RECT 30.490 94.665 30.810 95.685 ;
      RECT 35.340 94.665 35.660 95.685 ;
      RECT 36.740 94.665 37.060 95.685 ;
      RECT 30.490 95.685 40.110 95.945 ;
      RECT 30.490 95.945 30.810 96.965 ;
      RECT 36.740 95.945 37.060 96.965 ;
      RECT 38.140 95.945 38.460 96.965 ;
      RECT 1.345 96.915 1.665 97.285 ;
      RECT 30.490 96.965 40.110 97.280 ;
      RECT 30.490 97.280 39.730 97.550 ;
      RECT 29.340 97.550 39.410 97.870 ;
      RECT 39.410 97.550 39.730 97.925 ;
      RECT 9.800 97.555 10.120 97.610 ;
      RECT 9.800 97.610 29.340 97.870 ;
      RECT 9.800 97.870 10.120 97.925 ;
      RECT 29.340 97.870 29.660 97.920 ;
    LAYER met3 ;
      RECT -1.745 0.255 -1.415 0.585 ;
      RECT 27.070 0.255 27.085 60.970 ;
      RECT 27.085 0.255 27.400 0.585 ;
      RECT -1.730 0.585 -1.430 88.845 ;
      RECT 27.085 0.585 27.385 62.235 ;
      RECT 26.240 0.675 27.070 60.970 ;
      RECT 25.410 1.095 26.240 60.970 ;
      RECT 24.580 1.515 25.410 60.970 ;
      RECT 23.750 1.935 24.580 60.970 ;
      RECT 22.920 2.355 23.750 60.970 ;
      RECT 22.090 2.775 22.920 60.970 ;
      RECT 21.260 3.195 22.090 60.970 ;
      RECT 20.430 3.615 21.260 60.970 ;
      RECT 19.600 4.035 20.430 60.970 ;
      RECT 18.770 4.455 19.600 60.970 ;
      RECT 17.940 4.875 18.770 60.970 ;
      RECT 17.110 5.295 17.940 60.970 ;
      RECT 16.280 5.715 17.110 60.970 ;
      RECT 15.450 6.135 16.280 60.970 ;
      RECT 14.620 6.555 15.450 60.970 ;
      RECT 13.790 6.975 14.620 60.970 ;
      RECT 12.960 7.395 13.790 60.970 ;
      RECT 12.130 7.815 12.960 60.970 ;
      RECT 11.300 8.235 12.130 60.970 ;
      RECT 10.470 8.655 11.300 60.970 ;
      RECT 9.640 9.075 10.470 60.970 ;
      RECT 8.810 9.495 9.640 60.970 ;
      RECT 7.980 9.915 8.810 60.970 ;
      RECT 7.150 10.335 7.980 60.970 ;
      RECT 6.320 10.755 7.150 60.970 ;
      RECT 5.490 11.175 6.320 60.970 ;
      RECT 4.660 11.595 5.490 60.970 ;
      RECT 3.830 12.015 4.660 60.970 ;
      RECT 3.000 12.435 3.830 60.970 ;
      RECT 2.170 12.855 3.000 53.245 ;
      RECT 1.340 53.245 3.000 53.575 ;
      RECT 1.355 53.575 3.000 60.640 ;
      RECT 27.385 58.080 27.400 59.690 ;
      RECT 32.535 58.720 32.865 59.050 ;
      RECT 32.535 59.050 32.850 65.000 ;
      RECT 31.835 60.000 32.535 60.330 ;
      RECT 31.850 60.330 32.535 65.000 ;
      RECT 1.340 60.640 3.000 60.970 ;
      RECT 1.355 60.970 2.485 62.235 ;
      RECT 3.845 60.970 4.145 62.235 ;
      RECT 5.505 60.970 5.805 62.235 ;
      RECT 7.165 60.970 7.465 62.235 ;
      RECT 8.825 60.970 9.125 62.235 ;
      RECT 10.485 60.970 10.785 62.235 ;
      RECT 12.145 60.970 12.445 62.235 ;
      RECT 13.805 60.970 14.105 62.235 ;
      RECT 15.465 60.970 15.765 62.235 ;
      RECT 17.125 60.970 17.425 62.235 ;
      RECT 18.785 60.970 19.085 62.235 ;
      RECT 20.445 60.970 20.745 62.235 ;
      RECT 22.105 60.970 22.405 62.235 ;
      RECT 23.765 60.970 24.065 62.235 ;
      RECT 25.425 60.970 25.725 62.235 ;
      RECT 1.355 62.235 3.015 65.970 ;
      RECT 3.015 62.235 4.160 62.565 ;
      RECT 5.505 62.235 6.335 65.640 ;
      RECT 6.335 62.235 7.480 62.565 ;
      RECT 8.825 62.235 10.800 62.565 ;
      RECT 12.145 62.235 12.975 65.640 ;
      RECT 12.975 62.235 14.120 62.565 ;
      RECT 15.465 62.235 17.440 62.565 ;
      RECT 18.785 62.235 19.615 65.640 ;
      RECT 19.615 62.235 20.760 62.565 ;
      RECT 22.105 62.235 24.080 62.565 ;
      RECT 25.425 62.235 26.255 65.640 ;
      RECT 26.255 62.235 26.570 64.690 ;
      RECT 26.570 62.235 27.400 62.565 ;
      RECT 3.015 62.565 3.330 64.690 ;
      RECT 6.335 62.565 6.650 64.690 ;
      RECT 8.825 62.565 9.970 64.690 ;
      RECT 12.975 62.565 13.290 64.690 ;
      RECT 15.465 62.565 16.610 64.690 ;
      RECT 19.615 62.565 19.930 64.690 ;
      RECT 22.105 62.565 23.250 64.690 ;
      RECT 33.935 63.720 34.265 64.050 ;
      RECT 33.935 64.050 34.250 70.000 ;
      RECT 3.015 64.690 3.315 70.640 ;
      RECT 6.335 64.690 6.635 67.235 ;
      RECT 8.825 64.690 9.955 65.640 ;
      RECT 12.975 64.690 13.275 67.235 ;
      RECT 15.465 64.690 16.595 65.640 ;
      RECT 19.615 64.690 19.915 67.235 ;
      RECT 22.105 64.690 23.235 65.640 ;
      RECT 26.255 64.690 26.555 67.235 ;
      RECT 31.850 65.000 33.935 70.000 ;
      RECT 5.490 65.640 6.335 65.970 ;
      RECT 8.810 65.640 9.955 65.970 ;
      RECT 12.130 65.640 12.975 65.970 ;
      RECT 15.450 65.640 16.595 65.970 ;
      RECT 18.770 65.640 19.615 65.970 ;
      RECT 22.090 65.640 23.235 65.970 ;
      RECT 25.410 65.640 26.255 65.970 ;
      RECT 1.355 65.970 1.655 96.935 ;
      RECT 9.655 65.970 9.955 70.640 ;
      RECT 16.295 65.970 16.595 70.640 ;
      RECT 22.935 65.970 23.235 70.640 ;
      RECT 3.315 67.235 3.845 70.970 ;
      RECT 3.845 67.235 4.160 69.690 ;
      RECT 6.320 67.235 6.650 67.565 ;
      RECT 9.955 67.235 10.485 70.970 ;
      RECT 10.485 67.235 10.800 69.690 ;
      RECT 12.960 67.235 13.290 67.565 ;
      RECT 16.595 67.235 17.125 70.970 ;
      RECT 17.125 67.235 17.440 69.690 ;
      RECT 19.600 67.235 19.930 67.565 ;
      RECT 23.235 67.235 23.765 70.970 ;
      RECT 23.765 67.235 24.080 69.690 ;
      RECT 26.240 67.235 26.570 67.565 ;
      RECT 35.335 68.720 35.665 69.050 ;
      RECT 35.335 69.050 35.650 75.000 ;
      RECT 3.845 69.690 4.145 75.640 ;
      RECT 10.485 69.690 10.785 72.235 ;
      RECT 17.125 69.690 17.425 75.640 ;
      RECT 23.765 69.690 24.065 72.235 ;
      RECT 31.850 70.000 35.335 75.000 ;
      RECT 3.000 70.640 3.315 70.970 ;
      RECT 9.640 70.640 9.955 70.970 ;
      RECT 16.280 70.640 16.595 70.970 ;
      RECT 22.920 70.640 23.235 70.970 ;
      RECT 4.145 72.235 4.675 75.970 ;
      RECT 4.675 72.235 4.990 74.690 ;
      RECT 10.470 72.235 10.800 72.565 ;
      RECT 17.425 72.235 17.955 75.970 ;
      RECT 17.955 72.235 18.270 74.690 ;
      RECT 23.750 72.235 24.080 72.565 ;
      RECT 36.735 73.720 37.065 74.050 ;
      RECT 36.735 74.050 37.050 80.000 ;
      RECT 4.675 74.690 4.975 80.640 ;
      RECT 17.955 74.690 18.255 77.235 ;
      RECT 31.850 75.000 36.735 80.000 ;
      RECT 3.830 75.640 4.145 75.970 ;
      RECT 17.110 75.640 17.425 75.970 ;
      RECT 4.975 77.235 5.820 78.410 ;
      RECT 17.940 77.235 18.270 77.565 ;
      RECT 38.135 78.720 38.465 79.050 ;
      RECT 38.135 79.050 38.450 89.170 ;
      RECT 31.850 80.000 36.750 83.720 ;
      RECT 36.750 80.000 38.135 89.170 ;
      RECT 4.660 80.640 4.990 80.970 ;
      RECT 31.835 83.720 36.750 84.050 ;
      RECT 32.550 84.050 36.750 85.330 ;
      RECT 32.550 85.330 32.850 91.810 ;
      RECT 33.950 85.330 35.350 86.610 ;
      RECT 35.350 85.330 36.750 87.890 ;
      RECT 33.950 86.610 34.250 93.090 ;
      RECT 35.350 87.890 35.650 94.370 ;
      RECT -1.745 88.845 -1.415 89.175 ;
      RECT 36.750 89.170 37.050 95.650 ;
      RECT 38.150 89.170 38.450 96.930 ;
      RECT 32.535 91.810 32.865 92.140 ;
      RECT 33.935 93.090 34.265 93.420 ;
      RECT 35.335 94.370 35.665 94.700 ;
      RECT 36.735 95.650 37.065 95.980 ;
      RECT 38.135 96.930 38.465 97.260 ;
      RECT 1.340 96.935 1.670 97.265 ;
  END
END dac_5b

END LIBRARY
