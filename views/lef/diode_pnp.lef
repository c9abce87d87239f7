# diode_pnp, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO diode_pnp
  CLASS BLOCK ;
  FOREIGN diode_pnp 0.000 0.000 ;
  ORIGIN 0.125 0.125 ;
  SIZE 7.320 BY 7.320 ;
  PIN E
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.835 1.835 5.235 5.235 ;
    END
  END E
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER li1 ;
        RECT 0.000 0.000 7.070 0.410 ;
        RECT 0.000 0.410 0.410 6.660 ;
        RECT 3.330 0.410 3.740 1.125 ;
        RECT 6.660 0.410 7.070 7.070 ;
        RECT 1.125 1.125 5.945 1.535 ;
        RECT 1.125 1.535 1.535 5.535 ;
        RECT 5.535 1.535 5.945 5.945 ;
        RECT 1.125 5.535 5.535 5.945 ;
        RECT 3.330 5.945 3.740 6.660 ;
        RECT 0.000 6.660 6.660 7.070 ;
    END
  END VSS
  OBS
    LAYER li1 ;
      RECT 1.815 1.815 5.255 5.255 ;
  END
END diode_pnp

END LIBRARY
