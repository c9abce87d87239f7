# sram_2x2, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO sram_2x2
  CLASS BLOCK ;
  FOREIGN sram_2x2 0.000 0.000 ;
  ORIGIN 0.000 1.145 ;
  SIZE 30.360 BY 9.590 ;
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 2.810 8.570 3.130 ;
        RECT 21.790 2.810 22.050 3.130 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.310 4.510 8.570 4.830 ;
        RECT 21.790 4.510 22.050 4.830 ;
    END
  END WL1
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 9.310 0.000 9.570 7.640 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 20.790 0.000 21.050 7.640 ;
    END
  END BL1
  PIN BLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 14.290 0.000 14.550 7.640 ;
    END
  END BLB0
  PIN BLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 15.810 0.000 16.070 7.640 ;
    END
  END BLB1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.870 0.000 1.130 7.640 ;
        RECT 4.820 0.000 5.080 7.640 ;
        RECT 11.800 0.000 12.060 7.640 ;
        RECT 18.300 0.000 18.560 7.640 ;
        RECT 25.280 0.000 25.540 7.640 ;
        RECT 29.230 0.000 29.490 7.640 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 1.570 0.000 1.830 7.640 ;
        RECT 8.070 0.000 8.330 7.640 ;
        RECT 8.550 0.000 8.810 7.640 ;
        RECT 15.050 0.000 15.310 7.640 ;
        RECT 21.550 0.000 21.810 7.640 ;
        RECT 22.030 0.000 22.290 7.640 ;
        RECT 28.530 0.000 28.790 7.640 ;
    END
  END VSS
  PIN VPW
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met2 ;
        RECT 0.470 0.000 0.730 7.640 ;
        RECT 29.630 0.000 29.890 7.640 ;
    END
  END VPW
  PIN VNW
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.070 0.000 0.330 7.640 ;
        RECT 30.030 0.000 30.290 7.640 ;
    END
  END VNW
  OBS
    LAYER li1 ;
      RECT 0.435 0.535 29.925 0.705 ;
      RECT 0.035 0.875 30.325 1.045 ;
      RECT 0.775 1.495 2.625 1.665 ;
      RECT 4.175 1.495 5.725 1.665 ;
      RECT 7.275 1.495 9.605 1.665 ;
      RECT 11.155 1.495 12.705 1.665 ;
      RECT 14.255 1.495 16.105 1.665 ;
      RECT 17.655 1.495 19.205 1.665 ;
      RECT 20.755 1.495 23.085 1.665 ;
      RECT 24.635 1.495 26.185 1.665 ;
      RECT 27.735 1.495 29.585 1.665 ;
      RECT 1.465 1.665 1.635 2.600 ;
      RECT 8.355 1.665 8.525 2.600 ;
      RECT 21.835 1.665 22.005 2.600 ;
      RECT 28.725 1.665 28.895 2.600 ;
      RECT 3.640 1.765 3.980 1.935 ;
      RECT 10.620 1.765 10.960 1.935 ;
      RECT 19.400 1.765 19.740 1.935 ;
      RECT 26.380 1.765 26.720 1.935 ;
      RECT 4.860 1.835 5.190 2.295 ;
      RECT 11.840 1.835 12.170 2.295 ;
      RECT 18.190 1.835 18.520 2.295 ;
      RECT 25.170 1.835 25.500 2.295 ;
      RECT 2.295 2.125 4.860 2.295 ;
      RECT 5.395 2.125 7.605 2.295 ;
      RECT 9.275 2.125 11.840 2.295 ;
      RECT 12.375 2.125 14.585 2.295 ;
      RECT 15.775 2.125 17.985 2.295 ;
      RECT 18.520 2.125 21.085 2.295 ;
      RECT 22.755 2.125 24.965 2.295 ;
      RECT 25.500 2.125 28.065 2.295 ;
      RECT 2.375 2.535 2.545 2.865 ;
      RECT 7.355 2.535 7.525 2.865 ;
      RECT 9.355 2.535 9.525 2.865 ;
      RECT 14.335 2.535 14.505 2.865 ;
      RECT 15.855 2.535 16.025 2.865 ;
      RECT 20.835 2.535 21.005 2.865 ;
      RECT 22.835 2.535 23.005 2.865 ;
      RECT 27.815 2.535 27.985 2.865 ;
      RECT 1.465 2.800 1.635 4.840 ;
      RECT 8.355 2.800 8.525 3.140 ;
      RECT 21.835 2.800 22.005 3.140 ;
      RECT 28.725 2.800 28.895 4.840 ;
      RECT 2.295 3.105 4.860 3.275 ;
      RECT 4.860 3.105 5.190 3.565 ;
      RECT 5.395 3.105 7.605 3.275 ;
      RECT 9.275 3.105 11.840 3.275 ;
      RECT 11.840 3.105 12.170 3.565 ;
      RECT 12.375 3.105 14.585 3.275 ;
      RECT 15.775 3.105 17.985 3.275 ;
      RECT 18.190 3.105 18.520 3.565 ;
      RECT 18.520 3.105 21.085 3.275 ;
      RECT 22.755 3.105 24.965 3.275 ;
      RECT 25.170 3.105 25.500 3.565 ;
      RECT 25.500 3.105 28.065 3.275 ;
      RECT 3.640 3.465 3.980 3.635 ;
      RECT 10.620 3.465 10.960 3.635 ;
      RECT 19.400 3.465 19.740 3.635 ;
      RECT 26.380 3.465 26.720 3.635 ;
      RECT 0.775 3.735 1.465 3.905 ;
      RECT 1.635 3.735 2.625 3.905 ;
      RECT 4.175 3.735 5.725 3.905 ;
      RECT 7.275 3.735 9.605 3.905 ;
      RECT 11.155 3.735 12.705 3.905 ;
      RECT 14.255 3.735 16.105 3.905 ;
      RECT 17.655 3.735 19.205 3.905 ;
      RECT 20.755 3.735 23.085 3.905 ;
      RECT 24.635 3.735 26.185 3.905 ;
      RECT 27.735 3.735 28.725 3.905 ;
      RECT 28.895 3.735 29.585 3.905 ;
      RECT 3.640 4.005 3.980 4.175 ;
      RECT 10.620 4.005 10.960 4.175 ;
      RECT 19.400 4.005 19.740 4.175 ;
      RECT 26.380 4.005 26.720 4.175 ;
      RECT 4.860 4.075 5.190 4.535 ;
      RECT 11.840 4.075 12.170 4.535 ;
      RECT 18.190 4.075 18.520 4.535 ;
      RECT 25.170 4.075 25.500 4.535 ;
      RECT 2.295 4.365 4.860 4.535 ;
      RECT 5.395 4.365 7.605 4.535 ;
      RECT 9.275 4.365 11.840 4.535 ;
      RECT 12.375 4.365 14.585 4.535 ;
      RECT 15.775 4.365 17.985 4.535 ;
      RECT 18.520 4.365 21.085 4.535 ;
      RECT 22.755 4.365 24.965 4.535 ;
      RECT 25.500 4.365 28.065 4.535 ;
      RECT 8.355 4.500 8.525 4.840 ;
      RECT 21.835 4.500 22.005 4.840 ;
      RECT 2.375 4.775 2.545 5.105 ;
      RECT 7.355 4.775 7.525 5.105 ;
      RECT 9.355 4.775 9.525 5.105 ;
      RECT 14.335 4.775 14.505 5.105 ;
      RECT 15.855 4.775 16.025 5.105 ;
      RECT 20.835 4.775 21.005 5.105 ;
      RECT 22.835 4.775 23.005 5.105 ;
      RECT 27.815 4.775 27.985 5.105 ;
      RECT 1.465 5.040 1.635 5.975 ;
      RECT 8.355 5.040 8.525 5.975 ;
      RECT 21.835 5.040 22.005 5.975 ;
      RECT 28.725 5.040 28.895 5.975 ;
      RECT 2.295 5.345 4.860 5.515 ;
      RECT 4.860 5.345 5.190 5.805 ;
      RECT 5.395 5.345 7.605 5.515 ;
      RECT 9.275 5.345 11.840 5.515 ;
      RECT 11.840 5.345 12.170 5.805 ;
      RECT 12.375 5.345 14.585 5.515 ;
      RECT 15.775 5.345 17.985 5.515 ;
      RECT 18.190 5.345 18.520 5.805 ;
      RECT 18.520 5.345 21.085 5.515 ;
      RECT 22.755 5.345 24.965 5.515 ;
      RECT 25.170 5.345 25.500 5.805 ;
      RECT 25.500 5.345 28.065 5.515 ;
      RECT 3.640 5.705 3.980 5.875 ;
      RECT 10.620 5.705 10.960 5.875 ;
      RECT 19.400 5.705 19.740 5.875 ;
      RECT 26.380 5.705 26.720 5.875 ;
      RECT 0.775 5.975 2.625 6.145 ;
      RECT 4.175 5.975 5.725 6.145 ;
      RECT 7.275 5.975 9.605 6.145 ;
      RECT 11.155 5.975 12.705 6.145 ;
      RECT 14.255 5.975 16.105 6.145 ;
      RECT 17.655 5.975 19.205 6.145 ;
      RECT 20.755 5.975 23.085 6.145 ;
      RECT 24.635 5.975 26.185 6.145 ;
      RECT 27.735 5.975 29.585 6.145 ;
      RECT 0.435 6.595 29.925 6.765 ;
      RECT 0.035 6.935 30.325 7.105 ;
    LAYER met1 ;
      RECT 1.540 0.300 1.860 0.315 ;
      RECT 8.040 0.300 8.360 0.315 ;
      RECT 8.520 0.300 8.840 0.315 ;
      RECT 15.020 0.300 15.340 0.315 ;
      RECT 21.520 0.300 21.840 0.315 ;
      RECT 22.000 0.300 22.320 0.315 ;
      RECT 28.500 0.300 28.820 0.560 ;
      RECT 1.540 0.315 28.500 0.545 ;
      RECT 0.470 0.460 0.730 0.780 ;
      RECT 29.630 0.460 29.890 0.780 ;
      RECT 1.540 0.545 1.860 0.560 ;
      RECT 8.040 0.545 8.360 0.560 ;
      RECT 8.520 0.545 8.840 0.560 ;
      RECT 15.020 0.545 15.340 0.560 ;
      RECT 21.520 0.545 21.840 0.560 ;
      RECT 22.000 0.545 22.320 0.560 ;
      RECT 0.070 0.800 0.330 1.120 ;
      RECT 30.030 0.800 30.290 1.120 ;
      RECT 0.840 1.020 1.160 1.035 ;
      RECT 4.790 1.020 5.110 1.035 ;
      RECT 11.770 1.020 12.090 1.035 ;
      RECT 18.270 1.020 18.590 1.035 ;
      RECT 25.250 1.020 25.570 1.035 ;
      RECT 29.200 1.020 29.520 1.280 ;
      RECT 0.840 1.035 29.200 1.265 ;
      RECT 0.840 1.265 1.160 1.280 ;
      RECT 4.790 1.265 5.110 1.280 ;
      RECT 11.770 1.265 12.090 1.280 ;
      RECT 18.270 1.265 18.590 1.280 ;
      RECT 25.250 1.265 25.570 1.280 ;
      RECT 1.570 1.420 1.830 1.740 ;
      RECT 4.820 1.420 5.080 1.740 ;
      RECT 8.070 1.420 8.330 1.740 ;
      RECT 8.550 1.420 8.810 1.740 ;
      RECT 11.800 1.420 12.060 1.740 ;
      RECT 15.050 1.420 15.310 1.740 ;
      RECT 18.300 1.420 18.560 1.740 ;
      RECT 21.550 1.420 21.810 1.740 ;
      RECT 22.030 1.420 22.290 1.740 ;
      RECT 25.280 1.420 25.540 1.740 ;
      RECT 28.530 1.420 28.790 1.740 ;
      RECT 3.695 1.705 3.925 2.355 ;
      RECT 10.675 1.705 10.905 2.355 ;
      RECT 19.455 1.705 19.685 2.355 ;
      RECT 26.435 1.705 26.665 2.355 ;
      RECT 3.925 2.065 5.675 2.355 ;
      RECT 10.905 2.065 12.655 2.355 ;
      RECT 17.705 2.065 19.455 2.355 ;
      RECT 24.685 2.065 26.435 2.355 ;
      RECT 9.310 2.540 9.570 2.860 ;
      RECT 14.290 2.540 14.550 2.860 ;
      RECT 15.810 2.540 16.070 2.860 ;
      RECT 20.790 2.540 21.050 2.860 ;
      RECT 3.695 3.045 3.925 3.695 ;
      RECT 3.925 3.045 5.675 3.335 ;
      RECT 10.675 3.045 10.905 3.695 ;
      RECT 10.905 3.045 12.655 3.335 ;
      RECT 17.705 3.045 19.455 3.335 ;
      RECT 19.455 3.045 19.685 3.695 ;
      RECT 24.685 3.045 26.435 3.335 ;
      RECT 26.435 3.045 26.665 3.695 ;
      RECT 1.570 3.660 1.830 3.980 ;
      RECT 4.820 3.660 5.080 3.980 ;
      RECT 8.070 3.660 8.330 3.980 ;
      RECT 8.550 3.660 8.810 3.980 ;
      RECT 11.800 3.660 12.060 3.980 ;
      RECT 15.050 3.660 15.310 3.980 ;
      RECT 18.300 3.660 18.560 3.980 ;
      RECT 21.550 3.660 21.810 3.980 ;
      RECT 22.030 3.660 22.290 3.980 ;
      RECT 25.280 3.660 25.540 3.980 ;
      RECT 28.530 3.660 28.790 3.980 ;
      RECT 3.695 3.945 3.925 4.595 ;
      RECT 10.675 3.945 10.905 4.595 ;
      RECT 19.455 3.945 19.685 4.595 ;
      RECT 26.435 3.945 26.665 4.595 ;
      RECT 3.925 4.305 5.675 4.595 ;
      RECT 10.905 4.305 12.655 4.595 ;
      RECT 17.705 4.305 19.455 4.595 ;
      RECT 24.685 4.305 26.435 4.595 ;
      RECT 9.310 4.780 9.570 5.100 ;
      RECT 14.290 4.780 14.550 5.100 ;
      RECT 15.810 4.780 16.070 5.100 ;
      RECT 20.790 4.780 21.050 5.100 ;
      RECT 3.695 5.285 3.925 5.935 ;
      RECT 3.925 5.285 5.675 5.575 ;
      RECT 10.675 5.285 10.905 5.935 ;
      RECT 10.905 5.285 12.655 5.575 ;
      RECT 17.705 5.285 19.455 5.575 ;
      RECT 19.455 5.285 19.685 5.935 ;
      RECT 24.685 5.285 26.435 5.575 ;
      RECT 26.435 5.285 26.665 5.935 ;
      RECT 1.570 5.900 1.830 6.220 ;
      RECT 4.820 5.900 5.080 6.220 ;
      RECT 8.070 5.900 8.330 6.220 ;
      RECT 8.550 5.900 8.810 6.220 ;
      RECT 11.800 5.900 12.060 6.220 ;
      RECT 15.050 5.900 15.310 6.220 ;
      RECT 18.300 5.900 18.560 6.220 ;
      RECT 21.550 5.900 21.810 6.220 ;
      RECT 22.030 5.900 22.290 6.220 ;
      RECT 25.280 5.900 25.540 6.220 ;
      RECT 28.530 5.900 28.790 6.220 ;
      RECT 1.540 6.360 1.860 6.375 ;
      RECT 8.040 6.360 8.360 6.375 ;
      RECT 8.520 6.360 8.840 6.375 ;
      RECT 15.020 6.360 15.340 6.375 ;
      RECT 21.520 6.360 21.840 6.375 ;
      RECT 22.000 6.360 22.320 6.375 ;
      RECT 28.500 6.360 28.820 6.620 ;
      RECT 1.540 6.375 28.500 6.605 ;
      RECT 0.470 6.520 0.730 6.840 ;
      RECT 29.630 6.520 29.890 6.840 ;
      RECT 1.540 6.605 1.860 6.620 ;
      RECT 8.040 6.605 8.360 6.620 ;
      RECT 8.520 6.605 8.840 6.620 ;
      RECT 15.020 6.605 15.340 6.620 ;
      RECT 21.520 6.605 21.840 6.620 ;
      RECT 22.000 6.605 22.320 6.620 ;
      RECT 0.070 6.860 0.330 7.180 ;
      RECT 30.030 6.860 30.290 7.180 ;
      RECT 0.840 7.080 1.160 7.095 ;
      RECT 4.790 7.080 5.110 7.095 ;
      RECT 11.770 7.080 12.090 7.095 ;
      RECT 18.270 7.080 18.590 7.095 ;
      RECT 25.250 7.080 25.570 7.095 ;
      RECT 29.200 7.080 29.520 7.340 ;
      RECT 0.840 7.095 29.200 7.325 ;
      RECT 0.840 7.325 1.160 7.340 ;
      RECT 4.790 7.325 5.110 7.340 ;
      RECT 11.770 7.325 12.090 7.340 ;
      RECT 18.270 7.325 18.590 7.340 ;
      RECT 25.250 7.325 25.570 7.340 ;
  END
END sram_2x2

END LIBRARY
