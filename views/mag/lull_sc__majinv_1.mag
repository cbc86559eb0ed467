magic
tech sky130A
magscale 1 2
timestamp 0
<< nwell >>
rect -38 261 682 582
<< pwell >>
rect 0 -17 644 191
<< pmos >>
rect 80 297 110 497
rect 166 297 196 497
rect 252 297 282 497
rect 361 297 391 497
rect 447 297 477 497
<< nmoslvt >>
rect 80 47 110 131
rect 166 47 196 131
rect 252 47 282 131
rect 361 47 391 131
rect 447 47 477 131
<< ndiff >>
rect 27 111 80 131
rect 27 67 35 111
rect 69 67 80 111
rect 27 47 80 67
rect 110 111 166 131
rect 110 67 121 111
rect 155 67 166 111
rect 110 47 166 67
rect 196 111 252 131
rect 196 67 207 111
rect 241 67 252 111
rect 196 47 252 67
rect 282 47 361 131
rect 391 111 447 131
rect 391 67 402 111
rect 436 67 447 111
rect 391 47 447 67
rect 477 111 530 131
rect 477 67 488 111
rect 522 67 530 111
rect 477 47 530 67
<< pdiff >>
rect 27 477 80 497
rect 27 336 35 477
rect 69 336 80 477
rect 27 297 80 336
rect 110 477 166 497
rect 110 336 121 477
rect 155 336 166 477
rect 110 297 166 336
rect 196 477 252 497
rect 196 336 207 477
rect 241 336 252 477
rect 196 297 252 336
rect 282 297 361 497
rect 391 477 447 497
rect 391 336 402 477
rect 436 336 447 477
rect 391 297 447 336
rect 477 477 530 497
rect 477 336 488 477
rect 522 336 530 477
rect 477 297 530 336
<< ndiffc >>
rect 35 67 69 111
rect 121 67 155 111
rect 207 67 241 111
rect 402 67 436 111
rect 488 67 522 111
<< pdiffc >>
rect 35 336 69 477
rect 121 336 155 477
rect 207 336 241 477
rect 402 336 436 477
rect 488 336 522 477
<< poly >>
rect 80 497 110 523
rect 166 497 196 523
rect 252 497 282 523
rect 361 497 391 523
rect 447 497 477 523
rect 80 266 110 297
rect 68 250 122 266
rect 68 216 78 250
rect 112 216 122 250
rect 68 200 122 216
rect 166 228 196 297
rect 252 228 282 297
rect 361 266 391 297
rect 166 209 282 228
rect 80 131 110 200
rect 166 175 207 209
rect 241 175 282 209
rect 324 250 391 266
rect 324 216 334 250
rect 368 216 391 250
rect 324 200 391 216
rect 166 162 282 175
rect 166 131 196 162
rect 252 131 282 162
rect 361 131 391 200
rect 447 243 477 297
rect 447 227 518 243
rect 447 193 474 227
rect 508 193 518 227
rect 447 177 518 193
rect 447 131 477 177
rect 80 21 110 47
rect 166 21 196 47
rect 252 21 282 47
rect 361 21 391 47
rect 447 21 477 47
<< polycont >>
rect 78 216 112 250
rect 207 175 241 209
rect 334 216 368 250
rect 474 193 508 227
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 35 477 69 527
rect 35 320 69 336
rect 121 477 155 493
rect 121 320 155 336
rect 207 477 241 527
rect 207 320 241 336
rect 402 477 436 493
rect 78 250 368 278
rect 112 244 334 250
rect 78 200 112 216
rect 191 175 207 209
rect 241 175 257 209
rect 334 200 368 216
rect 35 111 69 127
rect 35 17 69 67
rect 121 116 155 127
rect 121 51 155 67
rect 207 111 241 127
rect 207 17 241 67
rect 402 111 436 336
rect 488 477 522 493
rect 488 320 522 336
rect 474 227 508 243
rect 474 177 508 193
rect 402 51 436 67
rect 488 116 522 127
rect 488 51 522 67
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
<< viali >>
rect 29 527 63 561
rect 121 527 155 561
rect 213 527 247 561
rect 305 527 339 561
rect 397 527 431 561
rect 489 527 523 561
rect 581 527 615 561
rect 121 400 155 434
rect 121 111 155 116
rect 121 82 155 111
rect 488 400 522 434
rect 488 111 522 116
rect 488 82 522 111
rect 29 -17 63 17
rect 121 -17 155 17
rect 213 -17 247 17
rect 305 -17 339 17
rect 397 -17 431 17
rect 489 -17 523 17
rect 581 -17 615 17
<< metal1 >>
rect 0 561 644 592
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 0 496 644 527
rect 109 434 534 440
rect 109 400 121 434
rect 155 400 488 434
rect 522 400 534 434
rect 109 394 534 400
rect 109 116 534 122
rect 109 82 121 116
rect 155 82 488 116
rect 522 82 534 116
rect 109 76 534 82
rect 0 17 644 48
rect 0 -17 29 17
rect 63 -17 121 17
rect 155 -17 213 17
rect 247 -17 305 17
rect 339 -17 397 17
rect 431 -17 489 17
rect 523 -17 581 17
rect 615 -17 644 17
rect 0 -48 644 -17
<< labels >>
rlabel metal1 29 527 63 561 0 VPWR
port 7 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 4 nsew ground bidirectional abutment
rlabel nwell 29 527 63 561 0 VPB
port 6 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 5 nsew ground bidirectional
rlabel locali 191 175 257 209 0 A
port 1 nsew signal input
rlabel locali 78 244 368 278 0 B
port 2 nsew signal input
rlabel locali 474 177 508 243 0 CIN
port 3 nsew signal input
rlabel locali 402 160 436 280 0 COUT_N
port 8 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 271 644 582
string MASKHINTS_LVTN 0 0 644 213
<< end >>
