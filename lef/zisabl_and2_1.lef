VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_and2_1
  CLASS CORE ;
  FOREIGN zisabl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.820 0.765 6.990 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.200 0.765 5.370 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.655 0.765 3.825 1.095 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.500 0.765 7.670 1.095 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.265 1.285 1.955 ;
        RECT 5.740 0.765 5.910 1.955 ;
        RECT 6.280 0.765 6.450 1.955 ;
        RECT 9.755 1.265 9.925 1.955 ;
      LAYER met1 ;
        RECT 1.055 1.755 1.345 1.985 ;
        RECT 5.680 1.755 5.970 1.985 ;
        RECT 6.220 1.755 6.510 1.985 ;
        RECT 9.695 1.755 9.985 1.985 ;
        RECT 1.200 1.800 9.840 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 11.230 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 11.040 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.280 0.365 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.675 0.280 10.845 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.535 0.765 0.705 1.275 ;
      RECT 0.775 0.000 0.945 0.610 ;
      RECT 0.775 1.925 0.945 2.720 ;
      RECT 1.455 0.280 1.625 2.255 ;
      RECT 1.835 0.765 2.005 1.615 ;
      RECT 2.175 0.280 2.345 0.935 ;
      RECT 2.175 1.925 2.345 2.720 ;
      RECT 2.265 1.105 2.435 1.615 ;
      RECT 2.265 1.105 3.145 1.275 ;
      RECT 3.315 0.280 3.485 2.295 ;
      RECT 3.995 0.280 4.165 0.935 ;
      RECT 4.210 1.265 4.380 2.720 ;
      RECT 4.425 0.280 4.595 0.935 ;
      RECT 4.750 1.265 4.920 2.720 ;
      RECT 5.440 0.280 5.610 0.610 ;
      RECT 5.980 0.000 6.150 0.610 ;
      RECT 6.520 0.280 6.690 0.610 ;
      RECT 7.160 0.280 7.330 2.295 ;
      RECT 7.840 0.280 8.010 0.935 ;
      RECT 8.695 0.280 8.865 0.935 ;
      RECT 8.695 1.925 8.865 2.720 ;
      RECT 9.035 0.765 9.205 1.615 ;
      RECT 9.415 0.280 9.585 2.255 ;
      RECT 10.095 0.000 10.265 0.610 ;
      RECT 10.095 1.925 10.265 2.720 ;
      RECT 10.335 0.765 10.505 1.275 ;
      RECT 0.000 -0.085 11.040 0.085 ;
      RECT 0.000 2.635 11.040 2.805 ;
    LAYER met1 ;
      RECT 0.475 1.075 0.765 1.305 ;
      RECT 1.395 1.075 1.685 1.305 ;
      RECT 1.775 1.415 2.065 1.645 ;
      RECT 2.115 0.735 2.405 0.965 ;
      RECT 2.635 1.120 2.775 1.600 ;
      RECT 2.205 1.415 2.495 1.645 ;
      RECT 2.915 1.075 3.205 1.305 ;
      RECT 3.255 2.095 3.545 2.325 ;
      RECT 3.935 0.735 4.225 0.965 ;
      RECT 4.365 0.735 4.655 0.965 ;
      RECT 5.380 0.395 5.670 0.625 ;
      RECT 6.460 0.395 6.750 0.625 ;
      RECT 7.100 2.095 7.390 2.325 ;
      RECT 7.780 0.735 8.070 0.965 ;
      RECT 8.635 0.735 8.925 0.965 ;
      RECT 8.975 1.415 9.265 1.645 ;
      RECT 9.355 1.075 9.645 1.305 ;
      RECT 10.275 1.075 10.565 1.305 ;
      RECT 0.620 1.120 2.705 1.260 ;
      RECT 1.920 1.460 2.350 1.600 ;
      RECT 2.260 0.780 4.080 0.920 ;
      RECT 2.705 1.460 9.120 1.600 ;
      RECT 3.060 1.120 10.420 1.260 ;
      RECT 3.400 2.140 7.245 2.280 ;
      RECT 4.510 0.780 8.780 0.920 ;
      RECT 5.525 0.440 6.605 0.580 ;
  END
END zisabl_and2_1

END LIBRARY
