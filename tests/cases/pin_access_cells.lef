# ============================================================================
# pin_access_cells.lef    Probe macros for the pin access tests
# ============================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wall_on_track
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.5 0.585 3.28 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
END wall_on_track

MACRO wall_too_narrow
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.38 0.5 0.585 3.28 ;
    END
  END Y
END wall_too_narrow

MACRO edge_at_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.22 1.0 0.7 1.21 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.0 1.22 1.21 ;
    END
  END Y
END edge_at_limit

MACRO edge_past_limit
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.0 0.7 1.21 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.8 1.0 1.225 1.21 ;
    END
  END Y
END edge_past_limit

MACRO reach_left_second
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  OBS
    LAYER Metal1 ;
      RECT 0.30 1.0 0.6 1.5 ;
      RECT 0.12 2.0 0.6 2.5 ;
  END
END reach_left_second

MACRO reach_right_first
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
  OBS
    LAYER Metal1 ;
      RECT 0.8 1.0 1.33 1.5 ;
      RECT 0.8 2.0 1.14 2.5 ;
  END
END reach_right_first
