# decap_mim, written by eisberg.views.lef from the placement model
# Obstructions close gaps up to 0 um between shapes of other nets
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO decap_mim
  CLASS BLOCK ;
  FOREIGN decap_mim 0.000 0.000 ;
  ORIGIN 0.000 0.000 ;
  SIZE 27.660 BY 27.660 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 8.915 0.000 9.915 1.915 ;
        RECT 22.745 0.000 23.745 1.915 ;
        RECT 1.915 1.915 11.915 8.915 ;
        RECT 15.745 1.915 25.745 8.915 ;
        RECT 0.000 8.915 27.660 9.915 ;
        RECT 1.915 9.915 11.915 11.915 ;
        RECT 15.745 9.915 25.745 11.915 ;
        RECT 8.915 11.915 9.915 15.745 ;
        RECT 22.745 11.915 23.745 15.745 ;
        RECT 1.915 15.745 11.915 22.745 ;
        RECT 15.745 15.745 25.745 22.745 ;
        RECT 0.000 22.745 27.660 23.745 ;
        RECT 1.915 23.745 11.915 25.745 ;
        RECT 15.745 23.745 25.745 25.745 ;
        RECT 8.915 25.745 9.915 27.660 ;
        RECT 22.745 25.745 23.745 27.660 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met3 ;
        RECT 3.915 0.000 4.915 1.775 ;
        RECT 17.745 0.000 18.745 1.775 ;
        RECT 1.775 1.775 12.055 3.915 ;
        RECT 15.605 1.775 25.885 3.915 ;
        RECT 0.000 3.915 27.660 4.915 ;
        RECT 1.775 4.915 12.055 12.055 ;
        RECT 15.605 4.915 25.885 12.055 ;
        RECT 3.915 12.055 4.915 15.605 ;
        RECT 17.745 12.055 18.745 15.605 ;
        RECT 1.775 15.605 12.055 17.745 ;
        RECT 15.605 15.605 25.885 17.745 ;
        RECT 0.000 17.745 27.660 18.745 ;
        RECT 1.775 18.745 12.055 25.885 ;
        RECT 15.605 18.745 25.885 25.885 ;
        RECT 3.915 25.885 4.915 27.660 ;
        RECT 17.745 25.885 18.745 27.660 ;
    END
  END VSS
  OBS
  END
END decap_mim

END LIBRARY
