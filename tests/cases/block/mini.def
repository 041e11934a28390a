# tests/cases/block: a made-up DEF of two rows of 10 unithd sites (hand figures in test_block_summary.py)
VERSION 5.8 ;
DESIGN mini ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 10000 ) ;
ROW ROW_0 unithd 1380 2720 N DO 10 BY 1 STEP 460 0 ;
ROW ROW_1 unithd 1380 5440 FS DO 10 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - c1 av_c2_1 + PLACED ( 1380 2720 ) N ;
    - g1 sky130_fd_sc_hd__or2_1 + PLACED ( 5060 2720 ) N ;
    - TAP_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 1380 5440 ) FS ;
    - FILLER_0 sky130_fd_sc_hd__fill_2 + SOURCE DIST + PLACED ( 1840 5440 ) FS ;
    - FILLER_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2760 5440 ) FS ;
END COMPONENTS
END DESIGN
