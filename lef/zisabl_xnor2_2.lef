VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_xnor2_2
  CLASS CORE ;
  FOREIGN zisabl_xnor2_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.700 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.165 0.765 17.335 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.925 0.765 20.095 1.095 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.765 10.435 1.615 ;
        RECT 11.645 0.765 11.815 1.615 ;
      LAYER met1 ;
        RECT 10.205 1.415 10.495 1.645 ;
        RECT 11.585 1.415 11.875 1.645 ;
        RECT 10.350 1.460 11.730 1.600 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.565 0.765 12.735 1.615 ;
        RECT 13.945 0.765 14.115 1.615 ;
      LAYER met1 ;
        RECT 12.505 1.415 12.795 1.645 ;
        RECT 13.885 1.415 14.175 1.645 ;
        RECT 12.650 1.460 14.030 1.600 ;
    END
  END B_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.265 2.155 1.955 ;
        RECT 7.505 1.265 7.675 1.955 ;
        RECT 18.085 0.765 18.255 1.955 ;
        RECT 19.005 0.765 19.175 1.955 ;
      LAYER met1 ;
        RECT 1.925 1.755 2.215 1.985 ;
        RECT 7.445 1.755 7.735 1.985 ;
        RECT 18.025 1.755 18.315 1.985 ;
        RECT 18.945 1.755 19.235 1.985 ;
        RECT 0.070 1.800 19.090 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.700 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 20.700 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 20.890 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 20.700 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.425 0.280 8.595 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.195 0.000 0.365 0.610 ;
      RECT 0.195 1.925 0.365 2.720 ;
      RECT 0.435 0.765 0.605 1.275 ;
      RECT 1.405 0.765 1.575 1.275 ;
      RECT 1.645 0.000 1.815 0.610 ;
      RECT 1.645 1.925 1.815 2.720 ;
      RECT 2.325 0.280 2.495 2.255 ;
      RECT 2.705 0.765 2.875 1.615 ;
      RECT 3.045 0.280 3.215 0.935 ;
      RECT 3.045 1.925 3.215 2.720 ;
      RECT 4.390 1.105 4.560 1.615 ;
      RECT 4.390 1.105 5.270 1.275 ;
      RECT 6.445 0.280 6.615 0.935 ;
      RECT 6.445 1.925 6.615 2.720 ;
      RECT 6.785 0.765 6.955 1.615 ;
      RECT 7.165 0.280 7.335 2.255 ;
      RECT 7.845 0.000 8.015 0.610 ;
      RECT 7.845 1.925 8.015 2.720 ;
      RECT 8.085 0.765 8.255 1.275 ;
      RECT 9.055 0.765 9.225 1.275 ;
      RECT 9.295 0.000 9.465 0.610 ;
      RECT 9.295 1.925 9.465 2.720 ;
      RECT 9.885 0.280 10.055 1.275 ;
      RECT 10.605 0.280 10.775 0.935 ;
      RECT 10.945 0.000 11.115 1.095 ;
      RECT 11.285 0.280 11.455 0.610 ;
      RECT 11.985 0.280 12.155 2.295 ;
      RECT 12.905 0.280 13.075 0.935 ;
      RECT 13.245 0.000 13.415 1.095 ;
      RECT 13.585 0.280 13.755 0.610 ;
      RECT 14.325 0.280 14.495 1.275 ;
      RECT 14.885 0.000 15.055 0.610 ;
      RECT 15.225 0.000 15.395 1.095 ;
      RECT 15.565 0.280 15.735 0.610 ;
      RECT 15.780 1.265 15.950 2.720 ;
      RECT 15.995 0.280 16.165 0.935 ;
      RECT 16.825 0.280 16.995 2.295 ;
      RECT 17.505 0.280 17.675 1.615 ;
      RECT 18.325 0.000 18.495 0.610 ;
      RECT 19.385 0.280 19.555 1.615 ;
      RECT 20.265 0.280 20.435 1.275 ;
      RECT 0.000 -0.085 20.700 0.085 ;
      RECT 0.000 2.635 20.700 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 2.265 1.075 2.555 1.305 ;
      RECT 2.645 1.415 2.935 1.645 ;
      RECT 2.985 0.735 3.275 0.965 ;
      RECT 4.760 1.120 4.900 1.600 ;
      RECT 4.330 1.415 4.620 1.645 ;
      RECT 5.040 1.075 5.330 1.305 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 6.385 0.735 6.675 0.965 ;
      RECT 6.725 1.415 7.015 1.645 ;
      RECT 7.105 1.075 7.395 1.305 ;
      RECT 8.025 1.075 8.315 1.305 ;
      RECT 8.995 1.075 9.285 1.305 ;
      RECT 9.825 1.075 10.115 1.305 ;
      RECT 10.545 0.735 10.835 0.965 ;
      RECT 11.225 0.395 11.515 0.625 ;
      RECT 11.925 2.095 12.215 2.325 ;
      RECT 12.845 0.735 13.135 0.965 ;
      RECT 13.525 0.395 13.815 0.625 ;
      RECT 14.265 1.075 14.555 1.305 ;
      RECT 15.505 0.395 15.795 0.625 ;
      RECT 15.935 0.735 16.225 0.965 ;
      RECT 16.765 2.095 17.055 2.325 ;
      RECT 17.445 1.415 17.735 1.645 ;
      RECT 19.325 1.415 19.615 1.645 ;
      RECT 20.205 1.075 20.495 1.305 ;
      RECT 0.520 1.120 4.830 1.260 ;
      RECT 2.790 1.460 4.475 1.600 ;
      RECT 0.070 0.780 5.225 0.920 ;
      RECT 4.830 1.460 6.870 1.600 ;
      RECT 5.185 1.120 9.140 1.260 ;
      RECT 5.225 0.440 15.650 0.580 ;
      RECT 0.070 0.440 4.855 0.580 ;
      RECT 5.595 0.780 16.080 0.920 ;
      RECT 9.970 1.120 20.350 1.260 ;
      RECT 12.070 2.140 16.910 2.280 ;
      RECT 17.590 1.460 19.470 1.600 ;
    LAYER met2 ;
      RECT 4.695 0.380 5.015 0.640 ;
      RECT 5.435 0.720 5.755 0.980 ;
      RECT 4.855 0.440 5.295 0.580 ;
      RECT 5.155 0.440 5.295 0.920 ;
      RECT 5.155 0.780 5.595 0.920 ;
  END
END zisabl_xnor2_2

END LIBRARY
