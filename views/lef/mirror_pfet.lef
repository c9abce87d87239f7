# mirror_pfet, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO mirror_pfet
  CLASS BLOCK ;
  FOREIGN mirror_pfet 0.000 0.000 ;
  ORIGIN 0.215 0.215 ;
  SIZE 6.220 BY 35.110 ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.895 10.355 2.125 24.325 ;
        RECT 1.165 17.180 1.425 17.225 ;
        RECT 1.165 17.225 1.895 17.455 ;
        RECT 1.165 17.455 1.425 17.500 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.665 5.795 3.895 28.885 ;
    END
  END OUT
  PIN S
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 2.780 1.235 3.010 33.445 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 5.790 0.410 ;
        RECT 0.000 0.410 0.410 34.270 ;
        RECT 5.380 0.410 5.790 34.270 ;
        RECT 4.410 2.355 4.580 2.435 ;
        RECT 4.410 2.435 5.380 2.605 ;
        RECT 4.410 2.605 4.580 2.685 ;
        RECT 4.410 31.995 4.580 32.075 ;
        RECT 4.410 32.075 5.380 32.245 ;
        RECT 4.410 32.245 4.580 32.325 ;
        RECT 0.000 34.270 5.790 34.680 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.875 1.295 3.915 1.465 ;
      RECT 1.875 3.575 3.915 3.745 ;
      RECT 1.875 5.855 3.915 6.025 ;
      RECT 1.875 8.135 3.915 8.305 ;
      RECT 1.875 10.415 3.915 10.585 ;
      RECT 1.875 12.695 3.915 12.865 ;
      RECT 1.875 14.975 3.915 15.145 ;
      RECT 1.210 17.175 1.380 17.505 ;
      RECT 1.875 17.255 3.915 17.425 ;
      RECT 1.875 19.535 3.915 19.705 ;
      RECT 1.875 21.815 3.915 21.985 ;
      RECT 1.875 24.095 3.915 24.265 ;
      RECT 1.875 26.375 3.915 26.545 ;
      RECT 1.875 28.655 3.915 28.825 ;
      RECT 1.875 30.935 3.915 31.105 ;
      RECT 1.875 33.215 3.915 33.385 ;
  END
END mirror_pfet

END LIBRARY
