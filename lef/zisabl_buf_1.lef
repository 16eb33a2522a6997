VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO zisabl_buf_1
  CLASS CORE ;
  FOREIGN zisabl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.280 BY 2.720 ;
  SYMMETRY X Y R90 ;
  SITE unithd ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.835 0.765 2.005 1.095 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.275 0.765 6.445 1.095 ;
    END
  END A_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.265 1.285 1.955 ;
        RECT 6.995 1.265 7.165 1.955 ;
      LAYER met1 ;
        RECT 1.055 1.755 1.345 1.985 ;
        RECT 6.935 1.755 7.225 1.985 ;
        RECT 1.200 1.800 7.080 1.940 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.280 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.470 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 8.280 2.960 ;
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
        RECT 7.915 0.280 8.085 2.255 ;
    END
  END Y_N
  OBS
    LAYER li1 ;
      RECT 0.535 0.765 0.705 1.275 ;
      RECT 0.775 0.000 0.945 0.610 ;
      RECT 0.775 1.925 0.945 2.720 ;
      RECT 1.455 0.280 1.625 0.610 ;
      RECT 1.455 1.105 1.625 2.255 ;
      RECT 1.835 1.265 2.005 1.615 ;
      RECT 2.175 0.280 2.345 0.935 ;
      RECT 2.175 1.925 2.345 2.720 ;
      RECT 2.515 0.765 2.685 1.615 ;
      RECT 2.895 0.280 3.065 1.275 ;
      RECT 3.455 0.280 3.625 0.935 ;
      RECT 3.670 1.265 3.840 2.720 ;
      RECT 3.885 0.280 4.055 0.935 ;
      RECT 4.010 1.105 4.180 1.615 ;
      RECT 4.010 1.105 4.890 1.275 ;
      RECT 5.215 0.280 5.385 1.275 ;
      RECT 5.595 0.765 5.765 1.615 ;
      RECT 5.935 0.280 6.105 0.935 ;
      RECT 5.935 1.925 6.105 2.720 ;
      RECT 6.275 1.265 6.445 1.615 ;
      RECT 6.655 0.280 6.825 0.610 ;
      RECT 6.655 1.105 6.825 2.255 ;
      RECT 7.335 0.000 7.505 0.610 ;
      RECT 7.335 1.925 7.505 2.720 ;
      RECT 7.575 0.765 7.745 1.275 ;
      RECT 0.000 -0.085 8.280 0.085 ;
      RECT 0.000 2.635 8.280 2.805 ;
    LAYER met1 ;
      RECT 0.475 1.075 0.765 1.305 ;
      RECT 1.395 0.395 1.685 0.625 ;
      RECT 1.395 1.075 1.685 1.305 ;
      RECT 1.775 1.415 2.065 1.645 ;
      RECT 2.115 0.735 2.405 0.965 ;
      RECT 2.455 1.415 2.745 1.645 ;
      RECT 2.835 1.075 3.125 1.305 ;
      RECT 3.395 0.735 3.685 0.965 ;
      RECT 3.825 0.735 4.115 0.965 ;
      RECT 4.380 1.120 4.520 1.600 ;
      RECT 3.950 1.415 4.240 1.645 ;
      RECT 4.660 1.075 4.950 1.305 ;
      RECT 5.155 1.075 5.445 1.305 ;
      RECT 5.535 1.415 5.825 1.645 ;
      RECT 5.875 0.735 6.165 0.965 ;
      RECT 6.215 1.415 6.505 1.645 ;
      RECT 6.595 0.395 6.885 0.625 ;
      RECT 6.595 1.075 6.885 1.305 ;
      RECT 7.515 1.075 7.805 1.305 ;
      RECT 0.620 1.120 4.450 1.260 ;
      RECT 1.540 0.440 6.740 0.580 ;
      RECT 1.920 1.460 4.095 1.600 ;
      RECT 2.260 0.780 3.540 0.920 ;
      RECT 3.970 0.780 6.020 0.920 ;
      RECT 4.450 1.460 6.360 1.600 ;
      RECT 4.805 1.120 7.660 1.260 ;
  END
END zisabl_buf_1

END LIBRARY
