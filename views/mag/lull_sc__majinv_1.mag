magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1260 2034 1804
<< nwell >>
rect -38 268 774 582
<< pwell >>
rect 0 -17 736 225
<< pmos >>
rect 132 348 162 432
rect 218 348 248 432
rect 304 348 334 432
rect 413 348 443 432
rect 499 348 529 432
<< nmoslvt >>
rect 132 74 162 200
rect 218 74 248 200
rect 304 74 334 200
rect 413 74 443 200
rect 499 74 529 200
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
rect 334 74 413 200
rect 443 188 499 200
rect 443 86 454 188
rect 488 86 499 188
rect 443 74 499 86
rect 529 188 582 200
rect 529 86 540 188
rect 574 86 582 188
rect 529 74 582 86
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
rect 334 348 413 432
rect 443 420 499 432
rect 443 360 454 420
rect 488 360 499 420
rect 443 348 499 360
rect 529 420 582 432
rect 529 360 540 420
rect 574 360 582 420
rect 529 348 582 360
<< ndiffc >>
rect 87 86 121 120
rect 173 86 207 120
rect 259 86 293 120
rect 454 86 488 188
rect 540 86 574 188
<< pdiffc >>
rect 87 360 121 420
rect 173 360 207 420
rect 259 360 293 420
rect 454 360 488 420
rect 540 360 574 420
<< poly >>
rect 132 432 162 458
rect 218 432 248 458
rect 304 432 334 458
rect 413 432 443 458
rect 499 432 529 458
rect 132 303 162 348
rect 120 287 174 303
rect 120 253 130 287
rect 164 253 174 287
rect 120 237 174 253
rect 218 297 248 348
rect 304 297 334 348
rect 413 303 443 348
rect 218 287 334 297
rect 218 253 258 287
rect 292 253 334 287
rect 218 243 334 253
rect 132 200 162 237
rect 218 200 248 243
rect 304 200 334 243
rect 376 287 443 303
rect 376 253 386 287
rect 420 253 443 287
rect 376 237 443 253
rect 413 200 443 237
rect 499 297 529 348
rect 499 287 588 297
rect 499 253 538 287
rect 572 253 588 287
rect 499 243 588 253
rect 499 200 529 243
rect 132 48 162 74
rect 218 48 248 74
rect 304 48 334 74
rect 413 48 443 74
rect 499 48 529 74
<< polycont >>
rect 130 253 164 287
rect 258 253 292 287
rect 386 253 420 287
rect 538 253 572 287
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 87 420 121 527
rect 87 344 121 360
rect 173 420 207 436
rect 173 344 207 360
rect 259 420 293 527
rect 259 344 293 360
rect 454 420 488 436
rect 130 287 164 303
rect 386 287 420 303
rect 242 253 258 287
rect 292 253 308 287
rect 130 204 164 253
rect 386 204 420 253
rect 130 170 420 204
rect 454 188 488 360
rect 540 420 574 436
rect 540 344 574 360
rect 522 253 538 287
rect 572 253 588 287
rect 87 120 121 136
rect 87 17 121 86
rect 173 120 207 136
rect 173 70 207 82
rect 259 120 293 136
rect 259 17 293 86
rect 454 70 488 86
rect 540 188 574 204
rect 540 70 574 82
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 673 527 707 561
rect 173 373 207 407
rect 540 373 574 407
rect 173 86 207 116
rect 173 82 207 86
rect 540 86 574 116
rect 540 82 574 86
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
rect 673 -17 707 17
<< metal1 >>
rect 0 561 736 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 673 561
rect 707 527 736 561
rect 0 496 736 527
rect 161 407 586 413
rect 161 373 173 407
rect 207 373 540 407
rect 574 373 586 407
rect 161 367 586 373
rect 161 116 586 122
rect 161 82 173 116
rect 207 82 540 116
rect 574 82 586 116
rect 161 76 586 82
rect 0 17 736 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 673 17
rect 707 -17 736 17
rect 0 -48 736 -17
<< labels >>
rlabel metal1 29 527 63 561 0 VPWR
port 7 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell 29 544 63 561 0 VPB
port 6 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 5 nsew ground bidirectional
rlabel locali 242 253 308 287 0 A
port 1 nsew signal input
rlabel locali 130 170 420 204 0 B
port 2 nsew signal input
rlabel locali 522 253 588 287 0 CIN
port 3 nsew signal input
rlabel locali 454 220 488 320 0 COUT_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 323 736 582
string MASKHINTS_HVTP 0 468 736 544
<< end >>
