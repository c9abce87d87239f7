# pair_nfet, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO pair_nfet
  CLASS BLOCK ;
  FOREIGN pair_nfet 0.000 0.000 ;
  ORIGIN 0.125 0.125 ;
  SIZE 6.040 BY 15.810 ;
  PIN D1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.895 3.795 2.125 11.765 ;
    END
  END D1
  PIN D2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.665 6.355 3.895 9.205 ;
    END
  END D2
  PIN G1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.210 7.615 1.380 7.945 ;
    END
  END G1
  PIN G2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.410 7.615 4.580 7.945 ;
    END
  END G2
  PIN S
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.780 1.235 3.010 14.325 ;
    END
  END S
  PIN B
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 5.790 0.410 ;
        RECT 0.000 0.410 0.410 15.150 ;
        RECT 5.380 0.410 5.790 15.150 ;
        RECT 4.410 1.855 4.580 1.935 ;
        RECT 4.410 1.935 5.380 2.105 ;
        RECT 4.410 2.105 4.580 2.185 ;
        RECT 4.410 13.375 4.580 13.455 ;
        RECT 4.410 13.455 5.380 13.625 ;
        RECT 4.410 13.625 4.580 13.705 ;
        RECT 0.000 15.150 5.790 15.560 ;
    END
  END B
  OBS
    LAYER li1 ;
      RECT 1.875 1.295 3.915 1.465 ;
      RECT 1.875 2.575 3.915 2.745 ;
      RECT 1.875 3.855 3.915 4.025 ;
      RECT 1.875 5.135 3.915 5.305 ;
      RECT 1.875 6.415 3.915 6.585 ;
      RECT 1.875 7.695 3.915 7.865 ;
      RECT 1.875 8.975 3.915 9.145 ;
      RECT 1.875 10.255 3.915 10.425 ;
      RECT 1.875 11.535 3.915 11.705 ;
      RECT 1.875 12.815 3.915 12.985 ;
      RECT 1.875 14.095 3.915 14.265 ;
  END
END pair_nfet

END LIBRARY
