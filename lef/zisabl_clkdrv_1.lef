VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_clkdrv_1
  CLASS CORE ;
  FOREIGN zisabl_clkdrv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 2.720 ;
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
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.490 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.300 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.280 1.695 2.255 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.195 0.280 0.365 2.255 ;
      RECT 0.845 0.000 1.015 0.610 ;
      RECT 0.845 1.925 1.015 2.720 ;
      RECT 1.145 0.765 1.315 1.275 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.000 2.635 2.300 2.805 ;
    LAYER met1 ;
      RECT 0.135 1.075 0.425 1.305 ;
      RECT 1.085 1.075 1.375 1.305 ;
      RECT 0.280 1.120 1.230 1.260 ;
  END
END zisabl_clkdrv_1

END LIBRARY
