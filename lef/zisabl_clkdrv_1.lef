VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_clkdrv_1
  CLASS CORE ;
  FOREIGN zisabl_clkdrv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.575 0.765 0.745 1.585 ;
        RECT 1.115 0.765 1.285 1.585 ;
        RECT 1.985 0.765 2.155 1.230 ;
      LAYER met1 ;
        RECT 0.515 0.735 0.805 0.965 ;
        RECT 1.055 0.735 1.345 0.965 ;
        RECT 1.925 0.735 2.215 0.965 ;
        RECT 0.660 0.780 2.070 0.920 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 4.790 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 4.600 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 0.415 3.075 2.295 ;
        RECT 4.000 1.785 4.170 2.295 ;
      LAYER met1 ;
        RECT 2.845 2.095 3.135 2.325 ;
        RECT 3.940 2.095 4.230 2.325 ;
        RECT 2.990 2.140 4.085 2.280 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.195 1.105 0.365 2.115 ;
      RECT 0.790 1.785 0.960 2.720 ;
      RECT 1.495 0.415 1.665 2.115 ;
      RECT 2.325 0.000 2.495 0.745 ;
      RECT 2.325 1.785 2.495 2.720 ;
      RECT 2.565 0.900 2.735 1.275 ;
      RECT 3.245 1.105 3.415 1.585 ;
      RECT 3.460 1.785 3.630 2.720 ;
      RECT 3.785 1.105 3.955 1.585 ;
      RECT 0.000 -0.085 4.600 0.085 ;
      RECT 0.000 2.635 4.600 2.805 ;
    LAYER met1 ;
      RECT 0.135 1.075 0.425 1.305 ;
      RECT 1.435 1.075 1.725 1.305 ;
      RECT 2.505 1.075 2.795 1.305 ;
      RECT 3.185 1.075 3.475 1.305 ;
      RECT 3.725 1.075 4.015 1.305 ;
      RECT 0.280 1.120 3.870 1.260 ;
  END
END zisabl_clkdrv_1

END LIBRARY
