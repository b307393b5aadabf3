VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# purse_sup3v3: abstract written by purse.lef_view from the GDS (do not edit)

MACRO purse_sup3v3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN purse_sup3v3 35.3 2.1 ;
  SIZE 642.9 BY 1319.5 ;
  SYMMETRY X Y ;
  PIN id_valid
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.255 1318.5 15.545 1319.5 ;
    END
  END id_valid
  PIN rst_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.755 1318.5 12.045 1319.5 ;
    END
  END rst_n
  PIN sclk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.355 1318.5 10.645 1319.5 ;
    END
  END sclk
  PIN scs_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.955 1318.5 9.245 1319.5 ;
    END
  END scs_n
  PIN sdi
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.555 1318.5 7.845 1319.5 ;
    END
  END sdi
  PIN sdo
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.155 1318.5 6.445 1319.5 ;
    END
  END sdo
  PIN tm_trim
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.755 1318.5 5.045 1319.5 ;
    END
  END tm_trim
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.355 1318.5 3.645 1319.5 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.955 1318.5 2.245 1319.5 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0 0 642.9 1319.5 ;
    LAYER Metal2 ;
      RECT 0 0 642.9 1318 ;
    LAYER Metal3 ;
      RECT 0 0 642.9 1319.5 ;
    LAYER Metal4 ;
      RECT 0 0 642.9 1319.5 ;
    LAYER Metal5 ;
      RECT 0 0 642.9 1319.5 ;
    LAYER TopMetal1 ;
      RECT 0 0 642.9 1319.5 ;
  END
END purse_sup3v3

END LIBRARY
