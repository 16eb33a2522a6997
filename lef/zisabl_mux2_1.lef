VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_mux2_1
  CLASS CORE ;
  FOREIGN zisabl_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 20.240 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.185 0.765 11.355 1.095 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 12.105 0.765 12.275 1.095 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 10.265 0.765 10.435 1.095 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 13.025 0.765 13.195 1.095 ;
    END
  END A1_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.265 1.695 1.955 ;
        RECT 7.045 1.265 7.215 1.955 ;
        RECT 18.545 0.765 18.715 1.955 ;
        RECT 19.465 0.765 19.635 1.955 ;
      LAYER met1 ;
        RECT 1.465 1.755 1.755 1.985 ;
        RECT 6.985 1.755 7.275 1.985 ;
        RECT 18.485 1.755 18.775 1.985 ;
        RECT 19.405 1.755 19.695 1.985 ;
        RECT 0.070 1.800 19.550 1.940 ;
    END
  END CLK
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 14.405 0.765 14.575 1.095 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 15.325 0.765 15.495 1.095 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 20.240 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 20.240 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 20.430 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 20.240 2.960 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.280 0.775 2.255 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.965 0.280 8.135 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.945 0.765 1.115 1.275 ;
      RECT 1.185 0.000 1.355 0.610 ;
      RECT 1.185 1.925 1.355 2.720 ;
      RECT 1.865 0.280 2.035 2.255 ;
      RECT 2.245 0.765 2.415 1.615 ;
      RECT 2.585 0.280 2.755 0.935 ;
      RECT 2.585 1.925 2.755 2.720 ;
      RECT 3.930 1.105 4.100 1.615 ;
      RECT 3.930 1.105 4.810 1.275 ;
      RECT 5.985 0.280 6.155 0.935 ;
      RECT 5.985 1.925 6.155 2.720 ;
      RECT 6.325 0.765 6.495 1.615 ;
      RECT 6.705 0.280 6.875 2.255 ;
      RECT 7.385 0.000 7.555 0.610 ;
      RECT 7.385 1.925 7.555 2.720 ;
      RECT 7.625 0.765 7.795 1.275 ;
      RECT 8.525 0.280 8.695 0.610 ;
      RECT 8.865 0.000 9.035 1.275 ;
      RECT 9.245 0.280 9.415 0.935 ;
      RECT 9.925 0.280 10.095 2.295 ;
      RECT 10.505 0.280 10.675 0.610 ;
      RECT 11.525 0.280 11.695 1.615 ;
      RECT 12.445 0.280 12.615 0.935 ;
      RECT 13.365 0.280 13.535 2.295 ;
      RECT 14.065 0.280 14.235 2.295 ;
      RECT 14.745 0.280 14.915 2.295 ;
      RECT 15.665 0.280 15.835 1.615 ;
      RECT 16.225 0.280 16.395 0.610 ;
      RECT 16.565 0.000 16.735 1.275 ;
      RECT 16.945 0.280 17.115 0.935 ;
      RECT 17.160 1.265 17.330 2.720 ;
      RECT 17.375 0.280 17.545 0.610 ;
      RECT 18.165 0.280 18.335 2.295 ;
      RECT 18.885 0.000 19.055 1.275 ;
      RECT 19.845 0.280 20.015 2.295 ;
      RECT 0.000 -0.085 20.240 0.085 ;
      RECT 0.000 2.635 20.240 2.805 ;
    LAYER met1 ;
      RECT 0.885 1.075 1.175 1.305 ;
      RECT 1.805 1.075 2.095 1.305 ;
      RECT 2.185 1.415 2.475 1.645 ;
      RECT 2.525 0.735 2.815 0.965 ;
      RECT 4.300 1.120 4.440 1.600 ;
      RECT 3.870 1.415 4.160 1.645 ;
      RECT 4.580 1.075 4.870 1.305 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 5.925 0.735 6.215 0.965 ;
      RECT 6.265 1.415 6.555 1.645 ;
      RECT 6.645 1.075 6.935 1.305 ;
      RECT 7.565 1.075 7.855 1.305 ;
      RECT 8.465 0.395 8.755 0.625 ;
      RECT 8.805 1.075 9.095 1.305 ;
      RECT 9.185 0.735 9.475 0.965 ;
      RECT 9.865 2.095 10.155 2.325 ;
      RECT 10.445 0.395 10.735 0.625 ;
      RECT 11.465 1.415 11.755 1.645 ;
      RECT 12.385 0.735 12.675 0.965 ;
      RECT 13.305 2.095 13.595 2.325 ;
      RECT 14.005 2.095 14.295 2.325 ;
      RECT 14.685 2.095 14.975 2.325 ;
      RECT 15.605 1.415 15.895 1.645 ;
      RECT 16.165 0.395 16.455 0.625 ;
      RECT 16.505 1.075 16.795 1.305 ;
      RECT 16.885 0.735 17.175 0.965 ;
      RECT 17.315 0.395 17.605 0.625 ;
      RECT 18.105 2.095 18.395 2.325 ;
      RECT 18.825 1.075 19.115 1.305 ;
      RECT 19.785 2.095 20.075 2.325 ;
      RECT 1.030 1.120 4.370 1.260 ;
      RECT 2.330 1.460 4.015 1.600 ;
      RECT 0.070 0.780 4.765 0.920 ;
      RECT 4.370 1.460 6.410 1.600 ;
      RECT 4.725 1.120 7.710 1.260 ;
      RECT 4.765 0.440 17.460 0.580 ;
      RECT 0.070 0.440 4.395 0.580 ;
      RECT 5.135 0.780 17.030 0.920 ;
      RECT 8.950 1.120 18.970 1.260 ;
      RECT 10.010 2.140 14.150 2.280 ;
      RECT 11.610 1.460 15.750 1.600 ;
      RECT 14.830 2.140 19.930 2.280 ;
    LAYER met2 ;
      RECT 4.235 0.380 4.555 0.640 ;
      RECT 4.975 0.720 5.295 0.980 ;
      RECT 4.395 0.440 4.835 0.580 ;
      RECT 4.695 0.440 4.835 0.920 ;
      RECT 4.695 0.780 5.135 0.920 ;
  END
END zisabl_mux2_1

END LIBRARY
