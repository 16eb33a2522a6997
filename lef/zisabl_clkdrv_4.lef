VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_clkdrv_4
  CLASS CORE ;
  FOREIGN zisabl_clkdrv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.960 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.410 0.765 0.580 1.585 ;
        RECT 1.170 0.765 1.340 1.585 ;
        RECT 1.710 0.765 1.880 1.585 ;
        RECT 2.470 0.765 2.640 1.585 ;
        RECT 3.150 0.765 3.320 1.230 ;
        RECT 4.285 0.765 4.455 1.230 ;
      LAYER met1 ;
        RECT 0.350 0.735 0.640 0.965 ;
        RECT 1.110 0.735 1.400 0.965 ;
        RECT 1.650 0.735 1.940 0.965 ;
        RECT 2.410 0.735 2.700 0.965 ;
        RECT 3.090 0.735 3.380 0.965 ;
        RECT 4.225 0.735 4.515 0.965 ;
        RECT 0.495 0.780 4.370 0.920 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.960 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.960 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 12.150 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.960 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.415 5.375 2.295 ;
        RECT 6.425 0.415 6.595 2.295 ;
        RECT 7.505 1.785 7.675 2.295 ;
        RECT 8.585 1.785 8.755 2.295 ;
        RECT 9.665 1.785 9.835 2.295 ;
        RECT 10.745 1.785 10.915 2.295 ;
      LAYER met1 ;
        RECT 5.145 2.095 5.435 2.325 ;
        RECT 6.365 2.095 6.655 2.325 ;
        RECT 7.445 2.095 7.735 2.325 ;
        RECT 8.525 2.095 8.815 2.325 ;
        RECT 9.605 2.095 9.895 2.325 ;
        RECT 10.685 2.095 10.975 2.325 ;
        RECT 5.290 2.140 10.830 2.280 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.195 1.785 0.365 2.720 ;
      RECT 0.790 1.105 0.960 2.115 ;
      RECT 1.385 1.785 1.555 2.720 ;
      RECT 2.090 1.105 2.260 2.115 ;
      RECT 2.810 0.000 2.980 0.745 ;
      RECT 2.810 1.785 2.980 2.720 ;
      RECT 3.530 0.415 3.700 2.115 ;
      RECT 4.625 0.000 4.795 0.745 ;
      RECT 4.625 1.785 4.795 2.720 ;
      RECT 4.865 0.900 5.035 1.275 ;
      RECT 5.545 0.900 5.715 1.275 ;
      RECT 5.785 0.000 5.955 0.745 ;
      RECT 5.785 1.785 5.955 2.720 ;
      RECT 6.085 0.900 6.255 1.275 ;
      RECT 6.765 0.900 6.935 1.275 ;
      RECT 7.005 0.000 7.175 0.745 ;
      RECT 7.005 1.785 7.175 2.720 ;
      RECT 7.290 1.105 7.460 1.585 ;
      RECT 7.830 1.105 8.000 1.585 ;
      RECT 8.045 1.785 8.215 2.720 ;
      RECT 8.370 1.105 8.540 1.585 ;
      RECT 8.910 1.105 9.080 1.585 ;
      RECT 9.125 1.785 9.295 2.720 ;
      RECT 9.450 1.105 9.620 1.585 ;
      RECT 9.990 1.105 10.160 1.585 ;
      RECT 10.205 1.785 10.375 2.720 ;
      RECT 10.530 1.105 10.700 1.585 ;
      RECT 11.070 1.105 11.240 1.585 ;
      RECT 11.285 1.785 11.455 2.720 ;
      RECT 0.000 -0.085 11.960 0.085 ;
      RECT 0.000 2.635 11.960 2.805 ;
    LAYER met1 ;
      RECT 0.730 1.075 1.020 1.305 ;
      RECT 2.030 1.075 2.320 1.305 ;
      RECT 3.470 1.075 3.760 1.305 ;
      RECT 4.805 1.075 5.095 1.305 ;
      RECT 5.485 1.075 5.775 1.305 ;
      RECT 6.025 1.075 6.315 1.305 ;
      RECT 6.705 1.075 6.995 1.305 ;
      RECT 7.230 1.075 7.520 1.305 ;
      RECT 7.770 1.075 8.060 1.305 ;
      RECT 8.310 1.075 8.600 1.305 ;
      RECT 8.850 1.075 9.140 1.305 ;
      RECT 9.390 1.075 9.680 1.305 ;
      RECT 9.930 1.075 10.220 1.305 ;
      RECT 10.470 1.075 10.760 1.305 ;
      RECT 11.010 1.075 11.300 1.305 ;
      RECT 0.875 1.120 11.155 1.260 ;
  END
END zisabl_clkdrv_4

END LIBRARY
