VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dfnt_tspc_1
  CLASS CORE ;
  FOREIGN dfnt_tspc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.496400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.785 2.470 4.045 3.230 ;
        RECT 3.885 1.410 4.045 2.470 ;
        RECT 3.375 1.150 4.045 1.410 ;
        RECT 3.375 0.970 3.535 1.150 ;
        RECT 3.275 0.550 3.535 0.970 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.379600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 1.590 3.705 1.850 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.189800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 1.150 1.590 1.410 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 1.235 2.470 1.495 3.560 ;
        RECT 2.765 2.470 3.025 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 0.220 1.495 0.970 ;
        RECT 2.765 0.220 3.025 0.970 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.725 2.470 0.985 3.230 ;
        RECT 1.745 2.470 2.005 3.230 ;
        RECT 2.255 2.700 2.515 3.230 ;
        RECT 2.255 2.470 2.560 2.700 ;
        RECT 3.275 2.470 3.535 3.230 ;
        RECT 0.725 2.290 0.885 2.470 ;
        RECT 2.400 2.290 2.560 2.470 ;
        RECT 0.215 2.030 2.175 2.290 ;
        RECT 2.400 2.030 3.195 2.290 ;
        RECT 0.215 0.970 0.375 2.030 ;
        RECT 2.400 1.150 3.195 1.410 ;
        RECT 2.400 0.970 2.560 1.150 ;
        RECT 0.215 0.550 0.475 0.970 ;
        RECT 0.725 0.550 0.985 0.970 ;
        RECT 1.745 0.550 2.005 0.970 ;
        RECT 2.255 0.740 2.560 0.970 ;
        RECT 2.255 0.550 2.515 0.740 ;
  END
END dfnt_tspc_1

MACRO dfpt_tspc_1
  CLASS CORE ;
  FOREIGN dfpt_tspc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.496400 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.275 2.470 3.535 3.230 ;
        RECT 3.375 2.290 3.535 2.470 ;
        RECT 3.375 2.030 4.045 2.290 ;
        RECT 3.885 0.970 4.045 2.030 ;
        RECT 3.785 0.550 4.045 0.970 ;
    END
  END Q_N
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.379600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.555 1.590 3.705 1.850 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.189800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.890 2.030 1.590 2.290 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 1.235 2.470 1.495 3.560 ;
        RECT 2.765 2.470 3.025 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.235 0.220 1.495 0.970 ;
        RECT 2.765 0.220 3.025 0.970 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.215 2.470 0.475 3.230 ;
        RECT 0.725 2.470 0.985 3.230 ;
        RECT 1.745 2.470 2.005 3.230 ;
        RECT 2.255 2.700 2.515 3.230 ;
        RECT 2.255 2.470 2.560 2.700 ;
        RECT 0.215 1.410 0.375 2.470 ;
        RECT 2.400 2.290 2.560 2.470 ;
        RECT 2.400 2.030 3.195 2.290 ;
        RECT 0.215 1.150 2.175 1.410 ;
        RECT 2.400 1.150 3.195 1.410 ;
        RECT 0.725 0.970 0.885 1.150 ;
        RECT 2.400 0.970 2.560 1.150 ;
        RECT 0.725 0.550 0.985 0.970 ;
        RECT 1.745 0.550 2.005 0.970 ;
        RECT 2.255 0.740 2.560 0.970 ;
        RECT 2.255 0.550 2.515 0.740 ;
        RECT 3.275 0.550 3.535 0.970 ;
  END
END dfpt_tspc_1

END LIBRARY
