VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_clkdrv_4
  CLASS CORE ;
  FOREIGN zisabl_clkdrv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.765 0.775 1.095 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.330 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.140 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 2.295 ;
        RECT 2.905 0.280 3.075 2.295 ;
      LAYER met1 ;
        RECT 1.465 2.095 1.755 2.325 ;
        RECT 2.845 2.095 3.135 2.325 ;
        RECT 1.610 2.140 2.990 2.280 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.195 0.280 0.365 2.255 ;
      RECT 0.845 0.000 1.015 0.610 ;
      RECT 0.845 1.925 1.015 2.720 ;
      RECT 1.145 0.765 1.315 1.275 ;
      RECT 1.865 0.765 2.035 1.275 ;
      RECT 2.105 0.000 2.275 0.610 ;
      RECT 2.105 1.925 2.275 2.720 ;
      RECT 2.405 0.765 2.575 1.275 ;
      RECT 3.245 0.765 3.415 1.275 ;
      RECT 3.485 0.000 3.655 0.610 ;
      RECT 3.485 1.925 3.655 2.720 ;
      RECT 0.000 -0.085 4.140 0.085 ;
      RECT 0.000 2.635 4.140 2.805 ;
    LAYER met1 ;
      RECT 0.135 1.075 0.425 1.305 ;
      RECT 1.085 1.075 1.375 1.305 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.345 1.075 2.635 1.305 ;
      RECT 3.185 1.075 3.475 1.305 ;
      RECT 0.280 1.120 3.330 1.260 ;
  END
END zisabl_clkdrv_4

END LIBRARY
