# Test case macro. The reader must skip this comment: SIZE 9.990 BY 9.990 ;
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO alrow__inv_1
  CLASS CORE ;
  FOREIGN alrow__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ; # not SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE alrow12 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.705 0.775 2.035 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.975 1.200 1.235 3.520 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.115 -0.085 0.445 1.450 ;
  END
END alrow__inv_1
END LIBRARY
