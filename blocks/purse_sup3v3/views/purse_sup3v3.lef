VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

# purse_sup3v3: abstract written by purse.lef_view from the GDS (do not edit)

MACRO purse_sup3v3
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN purse_sup3v3 34.6 2.1 ;
  SIZE 637.38 BY 1311.205 ;
  SYMMETRY X Y ;
  PIN id_valid
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.255 1310.205 15.545 1311.205 ;
    END
  END id_valid
  PIN rst_n
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 11.755 1310.205 12.045 1311.205 ;
    END
  END rst_n
  PIN sclk
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.355 1310.205 10.645 1311.205 ;
    END
  END sclk
  PIN scs_n
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 8.955 1310.205 9.245 1311.205 ;
    END
  END scs_n
  PIN sdi
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.555 1310.205 7.845 1311.205 ;
    END
  END sdi
  PIN sdo
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 6.155 1310.205 6.445 1311.205 ;
    END
  END sdo
  PIN tm_trim
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.755 1310.205 5.045 1311.205 ;
    END
  END tm_trim
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.355 1310.205 3.645 1311.205 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT 1.955 1310.205 2.245 1311.205 ;
    END
  END vss
  OBS
    LAYER Metal1 ;
      RECT 0 0 637.38 1311.205 ;
    LAYER Metal2 ;
      RECT 0 0 637.38 1309.705 ;
    LAYER Metal3 ;
      RECT 0 0 637.38 1311.205 ;
    LAYER Metal4 ;
      RECT 0 0 637.38 1311.205 ;
    LAYER Metal5 ;
      RECT 0 0 637.38 1311.205 ;
    LAYER TopMetal1 ;
      RECT 0 0 637.38 1311.205 ;
  END
END purse_sup3v3

END LIBRARY
