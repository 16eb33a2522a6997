VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_4
  CLASS CORE ;
  FOREIGN zisabl_mux2_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 24.380 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.765 15.495 1.095 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 16.245 0.765 16.415 1.095 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.165 0.765 17.335 1.095 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.265 3.535 1.955 ;
        RECT 8.885 1.265 9.055 1.955 ;
        RECT 22.685 0.765 22.855 1.955 ;
        RECT 23.605 0.765 23.775 1.955 ;
      LAYER met1 ;
        RECT 3.305 1.755 3.595 1.985 ;
        RECT 8.825 1.755 9.115 1.985 ;
        RECT 22.625 1.755 22.915 1.985 ;
        RECT 23.545 1.755 23.835 1.985 ;
        RECT 0.070 1.800 23.690 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 18.545 0.765 18.715 1.095 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 0.765 19.635 1.095 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 24.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 24.380 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 24.570 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 24.380 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 0.280 1.235 2.295 ;
        RECT 2.445 0.280 2.615 2.295 ;
      LAYER met1 ;
        RECT 1.005 2.095 1.295 2.325 ;
        RECT 2.385 2.095 2.675 2.325 ;
        RECT 1.150 2.140 2.530 2.280 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.805 0.280 9.975 2.295 ;
        RECT 11.185 0.280 11.355 2.295 ;
      LAYER met1 ;
        RECT 9.745 2.095 10.035 2.325 ;
        RECT 11.125 2.095 11.415 2.325 ;
        RECT 9.890 2.140 11.270 2.280 ;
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
      RECT 1.945 0.765 2.115 1.275 ;
      RECT 2.785 0.765 2.955 1.275 ;
      RECT 3.025 0.000 3.195 0.610 ;
      RECT 3.025 1.925 3.195 2.720 ;
      RECT 3.705 0.280 3.875 2.255 ;
      RECT 4.085 0.765 4.255 1.615 ;
      RECT 4.425 0.280 4.595 0.935 ;
      RECT 4.425 1.925 4.595 2.720 ;
      RECT 5.770 1.105 5.940 1.615 ;
      RECT 5.770 1.105 6.650 1.275 ;
      RECT 7.825 0.280 7.995 0.935 ;
      RECT 7.825 1.925 7.995 2.720 ;
      RECT 8.165 0.765 8.335 1.615 ;
      RECT 8.545 0.280 8.715 2.255 ;
      RECT 9.225 0.000 9.395 0.610 ;
      RECT 9.225 1.925 9.395 2.720 ;
      RECT 9.465 0.765 9.635 1.275 ;
      RECT 10.305 0.765 10.475 1.275 ;
      RECT 10.605 0.000 10.775 0.610 ;
      RECT 10.605 1.925 10.775 2.720 ;
      RECT 10.845 0.765 11.015 1.275 ;
      RECT 11.815 0.765 11.985 1.275 ;
      RECT 12.055 0.000 12.225 0.610 ;
      RECT 12.055 1.925 12.225 2.720 ;
      RECT 12.615 0.280 12.785 0.610 ;
      RECT 12.955 0.000 13.125 1.275 ;
      RECT 13.335 0.280 13.505 0.935 ;
      RECT 14.065 0.280 14.235 2.295 ;
      RECT 14.645 0.280 14.815 0.610 ;
      RECT 15.665 0.280 15.835 1.615 ;
      RECT 16.585 0.280 16.755 0.935 ;
      RECT 17.505 0.280 17.675 2.295 ;
      RECT 18.205 0.280 18.375 2.295 ;
      RECT 18.885 0.280 19.055 2.295 ;
      RECT 19.805 0.280 19.975 1.615 ;
      RECT 20.365 0.280 20.535 0.610 ;
      RECT 20.705 0.000 20.875 1.275 ;
      RECT 21.085 0.280 21.255 0.935 ;
      RECT 21.300 1.265 21.470 2.720 ;
      RECT 21.515 0.280 21.685 0.610 ;
      RECT 22.305 0.280 22.475 2.295 ;
      RECT 23.025 0.000 23.195 1.275 ;
      RECT 23.985 0.280 24.155 2.295 ;
      RECT 0.000 -0.085 24.380 0.085 ;
      RECT 0.000 2.635 24.380 2.805 ;
    LAYER met1 ;
      RECT 0.375 1.075 0.665 1.305 ;
      RECT 1.345 1.075 1.635 1.305 ;
      RECT 1.885 1.075 2.175 1.305 ;
      RECT 2.725 1.075 3.015 1.305 ;
      RECT 3.645 1.075 3.935 1.305 ;
      RECT 4.025 1.415 4.315 1.645 ;
      RECT 4.365 0.735 4.655 0.965 ;
      RECT 6.140 1.120 6.280 1.600 ;
      RECT 5.710 1.415 6.000 1.645 ;
      RECT 6.420 1.075 6.710 1.305 ;
      RECT 6.535 0.440 6.675 0.920 ;
      RECT 6.075 0.380 6.395 0.640 ;
      RECT 6.815 0.720 7.135 0.980 ;
      RECT 7.765 0.735 8.055 0.965 ;
      RECT 8.105 1.415 8.395 1.645 ;
      RECT 8.485 1.075 8.775 1.305 ;
      RECT 9.405 1.075 9.695 1.305 ;
      RECT 10.245 1.075 10.535 1.305 ;
      RECT 10.785 1.075 11.075 1.305 ;
      RECT 11.755 1.075 12.045 1.305 ;
      RECT 12.555 0.395 12.845 0.625 ;
      RECT 12.895 1.075 13.185 1.305 ;
      RECT 13.275 0.735 13.565 0.965 ;
      RECT 14.005 2.095 14.295 2.325 ;
      RECT 14.585 0.395 14.875 0.625 ;
      RECT 15.605 1.415 15.895 1.645 ;
      RECT 16.525 0.735 16.815 0.965 ;
      RECT 17.445 2.095 17.735 2.325 ;
      RECT 18.145 2.095 18.435 2.325 ;
      RECT 18.825 2.095 19.115 2.325 ;
      RECT 19.745 1.415 20.035 1.645 ;
      RECT 20.305 0.395 20.595 0.625 ;
      RECT 20.645 1.075 20.935 1.305 ;
      RECT 21.025 0.735 21.315 0.965 ;
      RECT 21.455 0.395 21.745 0.625 ;
      RECT 22.245 2.095 22.535 2.325 ;
      RECT 22.965 1.075 23.255 1.305 ;
      RECT 23.925 2.095 24.215 2.325 ;
      RECT 0.520 1.120 6.210 1.260 ;
      RECT 4.170 1.460 5.855 1.600 ;
      RECT 0.070 0.780 6.605 0.920 ;
      RECT 6.210 1.460 8.250 1.600 ;
      RECT 6.565 1.120 11.900 1.260 ;
      RECT 6.605 0.440 21.600 0.580 ;
      RECT 0.070 0.440 6.235 0.580 ;
      RECT 6.975 0.780 21.170 0.920 ;
      RECT 13.040 1.120 23.110 1.260 ;
      RECT 14.150 2.140 18.290 2.280 ;
      RECT 15.750 1.460 19.890 1.600 ;
      RECT 18.970 2.140 24.070 2.280 ;
    LAYER met2 ;
      RECT 6.075 0.380 6.395 0.640 ;
      RECT 6.815 0.720 7.135 0.980 ;
      RECT 6.235 0.440 6.675 0.580 ;
      RECT 6.535 0.440 6.675 0.920 ;
      RECT 6.535 0.780 6.975 0.920 ;
  END
END zisabl_mux2_4

END LIBRARY
