VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO oxscan_test_block
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 85.445 BY 85.445 ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 84.645 23.310 85.445 23.610 ;
    END
  END CLK
END oxscan_test_block
END LIBRARY
