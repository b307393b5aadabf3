VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# purse_sup3v3: abstract written by purse.lef_view from the GDS (do not edit)

MACRO purse_sup3v3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN purse_sup3v3 35.3 2.1 ;
  SIZE 642.9 BY 1316.43 ;
  SYMMETRY X Y ;
  PIN id_valid
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.255 1315.43 15.545 1316.43 ;
    END
  END id_valid
  PIN rst_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.755 1315.43 12.045 1316.43 ;
    END
  END rst_n
  PIN sclk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.355 1315.43 10.645 1316.43 ;
    END
  END sclk
  PIN scs_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.955 1315.43 9.245 1316.43 ;
    END
  END scs_n
  PIN sdi
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.555 1315.43 7.845 1316.43 ;
    END
  END sdi
  PIN sdo
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.155 1315.43 6.445 1316.43 ;
    END
  END sdo
  PIN tm_trim
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.755 1315.43 5.045 1316.43 ;
    END
  END tm_trim
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.355 1315.43 3.645 1316.43 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.955 1315.43 2.245 1316.43 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0 0 642.9 1316.43 ;
    LAYER Metal2 ;
      RECT 0 0 642.9 1314.93 ;
    LAYER Metal3 ;
      RECT 0 0 642.9 1316.43 ;
    LAYER Metal4 ;
      RECT 0 0 642.9 1316.43 ;
    LAYER Metal5 ;
      RECT 0 0 642.9 1316.43 ;
    LAYER TopMetal1 ;
      RECT 0 0 642.9 1316.43 ;
  END
END purse_sup3v3

END LIBRARY
