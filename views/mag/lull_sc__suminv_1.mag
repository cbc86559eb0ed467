magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1260 2218 1804
<< nwell >>
rect -38 268 958 582
<< pwell >>
rect 0 -17 920 225
<< pmos >>
rect 132 348 162 432
rect 218 348 248 432
rect 304 348 334 432
rect 390 348 420 432
rect 500 348 530 432
rect 640 348 670 432
rect 726 348 756 432
<< nmoslvt >>
rect 132 74 162 200
rect 218 74 248 200
rect 304 74 334 200
rect 390 74 420 200
rect 500 74 530 200
rect 640 74 670 200
rect 726 74 756 200
<< ndiff >>
rect 79 120 132 200
rect 79 86 87 120
rect 121 86 132 120
rect 79 74 132 86
rect 162 120 218 200
rect 162 86 173 120
rect 207 86 218 120
rect 162 74 218 86
rect 248 120 304 200
rect 248 86 259 120
rect 293 86 304 120
rect 248 74 304 86
rect 334 120 390 200
rect 334 86 345 120
rect 379 86 390 120
rect 334 74 390 86
rect 420 74 500 200
rect 530 74 640 200
rect 670 188 726 200
rect 670 86 681 188
rect 715 86 726 188
rect 670 74 726 86
rect 756 188 809 200
rect 756 86 767 188
rect 801 86 809 188
rect 756 74 809 86
<< pdiff >>
rect 79 420 132 432
rect 79 360 87 420
rect 121 360 132 420
rect 79 348 132 360
rect 162 420 218 432
rect 162 360 173 420
rect 207 360 218 420
rect 162 348 218 360
rect 248 420 304 432
rect 248 360 259 420
rect 293 360 304 420
rect 248 348 304 360
rect 334 420 390 432
rect 334 386 345 420
rect 379 386 390 420
rect 334 348 390 386
rect 420 348 500 432
rect 530 348 640 432
rect 670 420 726 432
rect 670 360 681 420
rect 715 360 726 420
rect 670 348 726 360
rect 756 420 809 432
rect 756 360 767 420
rect 801 360 809 420
rect 756 348 809 360
<< ndiffc >>
rect 87 86 121 120
rect 173 86 207 120
rect 259 86 293 120
rect 345 86 379 120
rect 681 86 715 188
rect 767 86 801 188
<< pdiffc >>
rect 87 360 121 420
rect 173 360 207 420
rect 259 360 293 420
rect 345 386 379 420
rect 681 360 715 420
rect 767 360 801 420
<< poly >>
rect 132 432 162 458
rect 218 432 248 458
rect 304 432 334 458
rect 390 432 420 458
rect 500 432 530 458
rect 640 432 670 458
rect 726 432 756 458
rect 132 285 162 348
rect 218 291 248 348
rect 98 275 164 285
rect 98 241 114 275
rect 148 241 164 275
rect 98 231 164 241
rect 206 275 260 291
rect 206 241 216 275
rect 250 241 260 275
rect 132 200 162 231
rect 206 225 260 241
rect 304 285 334 348
rect 390 285 420 348
rect 500 291 530 348
rect 640 291 670 348
rect 304 275 420 285
rect 304 241 345 275
rect 379 241 420 275
rect 304 231 420 241
rect 218 200 248 225
rect 304 200 334 231
rect 390 200 420 231
rect 488 275 542 291
rect 488 241 498 275
rect 532 241 542 275
rect 488 225 542 241
rect 603 275 670 291
rect 603 241 613 275
rect 647 241 670 275
rect 603 225 670 241
rect 500 200 530 225
rect 640 200 670 225
rect 726 285 756 348
rect 726 275 815 285
rect 726 241 765 275
rect 799 241 815 275
rect 726 231 815 241
rect 726 200 756 231
rect 132 48 162 74
rect 218 48 248 74
rect 304 48 334 74
rect 390 48 420 74
rect 500 48 530 74
rect 640 48 670 74
rect 726 48 756 74
<< polycont >>
rect 114 241 148 275
rect 216 241 250 275
rect 345 241 379 275
rect 498 241 532 275
rect 613 241 647 275
rect 765 241 799 275
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 87 420 121 436
rect 87 344 121 360
rect 173 420 207 527
rect 173 344 207 360
rect 259 420 293 436
rect 345 420 379 527
rect 345 370 379 386
rect 681 420 715 436
rect 259 344 293 360
rect 216 275 250 291
rect 345 275 379 333
rect 498 275 532 333
rect 98 241 114 275
rect 148 241 164 275
rect 329 241 345 275
rect 379 241 395 275
rect 216 204 250 241
rect 498 204 532 241
rect 613 275 647 291
rect 216 170 532 204
rect 681 193 715 360
rect 767 420 801 436
rect 767 344 801 360
rect 749 241 765 275
rect 799 241 815 275
rect 681 190 733 193
rect 681 188 699 190
rect 87 120 121 136
rect 87 70 121 82
rect 173 120 207 136
rect 173 17 207 86
rect 259 120 293 136
rect 259 70 293 82
rect 345 120 379 136
rect 345 17 379 86
rect 715 153 733 156
rect 767 188 801 204
rect 681 70 715 86
rect 767 70 801 82
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 765 527 799 561
rect 857 527 891 561
rect 87 373 121 407
rect 259 373 293 407
rect 114 241 148 245
rect 114 211 148 241
rect 613 241 647 245
rect 613 211 647 241
rect 767 373 801 407
rect 699 188 733 190
rect 699 156 715 188
rect 715 156 733 188
rect 87 86 121 116
rect 87 82 121 86
rect 259 86 293 116
rect 259 82 293 86
rect 767 86 801 116
rect 767 82 801 86
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
rect 765 -17 799 17
rect 857 -17 891 17
<< metal1 >>
rect 0 561 920 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 765 561
rect 799 527 857 561
rect 891 527 920 561
rect 0 496 920 527
rect 75 407 813 413
rect 75 373 87 407
rect 121 373 259 407
rect 293 373 767 407
rect 801 373 813 407
rect 75 367 813 373
rect 102 245 659 251
rect 102 211 114 245
rect 148 211 613 245
rect 647 211 659 245
rect 102 205 659 211
rect 687 190 751 202
rect 687 156 699 190
rect 733 156 751 190
rect 687 150 751 156
rect 75 116 813 122
rect 75 82 87 116
rect 121 82 259 116
rect 293 82 767 116
rect 801 82 813 116
rect 75 76 813 82
rect 0 17 920 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 765 17
rect 799 -17 857 17
rect 891 -17 920 17
rect 0 -48 920 -17
<< labels >>
rlabel metal1 29 527 63 561 0 VPWR
port 8 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 5 nsew ground bidirectional abutment
rlabel nwell 29 544 63 561 0 VPB
port 7 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 6 nsew ground bidirectional
rlabel locali 345 293 379 333 0 A
port 1 nsew signal input
rlabel locali 498 293 532 333 0 B
port 2 nsew signal input
rlabel locali 98 241 114 275 0 CIN
port 3 nsew signal input
rlabel locali 749 241 815 275 0 COUT_N
port 4 nsew signal input
rlabel locali 681 220 715 320 0 SUM_N
port 9 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 920 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 920 203
string MASKHINTS_PSDM 0 323 920 582
string MASKHINTS_HVTP 0 468 920 544
<< end >>
