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
rect 354 348 384 432
rect 450 348 480 432
rect 536 348 566 432
<< nmoslvt >>
rect 132 74 162 200
rect 218 74 248 200
rect 354 74 384 200
rect 450 74 480 200
rect 536 74 566 200
<< ndiff >>
rect 79 188 132 200
rect 79 86 87 188
rect 121 86 132 188
rect 79 74 132 86
rect 162 188 218 200
rect 162 86 173 188
rect 207 86 218 188
rect 162 74 218 86
rect 248 120 354 200
rect 248 86 284 120
rect 318 86 354 120
rect 248 74 354 86
rect 384 188 450 200
rect 384 86 395 188
rect 429 86 450 188
rect 384 74 450 86
rect 480 74 536 200
rect 566 188 619 200
rect 566 86 577 188
rect 611 86 619 188
rect 566 74 619 86
<< pdiff >>
rect 79 420 132 432
rect 79 360 87 420
rect 121 360 132 420
rect 79 348 132 360
rect 162 420 218 432
rect 162 360 173 420
rect 207 360 218 420
rect 162 348 218 360
rect 248 420 354 432
rect 248 360 284 420
rect 318 360 354 420
rect 248 348 354 360
rect 384 420 450 432
rect 384 360 395 420
rect 429 360 450 420
rect 384 348 450 360
rect 480 394 536 432
rect 480 360 491 394
rect 525 360 536 394
rect 480 348 536 360
rect 566 420 619 432
rect 566 360 577 420
rect 611 360 619 420
rect 566 348 619 360
<< ndiffc >>
rect 87 86 121 188
rect 173 86 207 188
rect 284 86 318 120
rect 395 86 429 188
rect 577 86 611 188
<< pdiffc >>
rect 87 360 121 420
rect 173 360 207 420
rect 284 360 318 420
rect 395 360 429 420
rect 491 360 525 394
rect 577 360 611 420
<< poly >>
rect 132 432 162 458
rect 218 432 248 458
rect 354 432 384 458
rect 450 432 480 458
rect 536 432 566 458
rect 132 301 162 348
rect 218 307 248 348
rect 354 307 384 348
rect 450 307 480 348
rect 96 291 162 301
rect 96 257 112 291
rect 146 257 162 291
rect 96 247 162 257
rect 132 200 162 247
rect 206 291 260 307
rect 206 257 216 291
rect 250 257 260 291
rect 206 241 260 257
rect 342 291 396 307
rect 342 257 352 291
rect 386 257 396 291
rect 342 241 396 257
rect 438 291 492 307
rect 438 257 448 291
rect 482 257 492 291
rect 438 241 492 257
rect 536 301 566 348
rect 536 291 602 301
rect 536 257 552 291
rect 586 257 602 291
rect 536 247 602 257
rect 218 200 248 241
rect 354 200 384 241
rect 450 200 480 241
rect 536 200 566 247
rect 132 48 162 74
rect 218 48 248 74
rect 354 48 384 74
rect 450 48 480 74
rect 536 48 566 74
<< polycont >>
rect 112 257 146 291
rect 216 257 250 291
rect 352 257 386 291
rect 448 257 482 291
rect 552 257 586 291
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
rect 395 456 611 490
rect 87 344 121 360
rect 173 420 207 436
rect 173 344 207 360
rect 284 420 318 436
rect 112 291 146 307
rect 112 241 146 257
rect 216 291 250 307
rect 216 241 250 257
rect 284 204 318 360
rect 395 420 429 456
rect 577 420 611 456
rect 395 344 429 360
rect 491 394 525 410
rect 491 344 525 360
rect 577 344 611 360
rect 352 291 386 307
rect 352 241 386 257
rect 448 291 482 307
rect 448 241 482 257
rect 552 291 586 307
rect 552 241 586 257
rect 87 188 121 204
rect 87 17 121 86
rect 173 188 318 204
rect 207 170 318 188
rect 395 188 429 204
rect 173 70 207 86
rect 284 120 318 136
rect 284 70 318 86
rect 395 17 429 86
rect 577 188 611 204
rect 577 70 611 86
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
rect 173 360 207 394
rect 491 360 525 394
rect 284 86 318 120
rect 577 86 611 120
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
rect 161 394 537 400
rect 161 360 173 394
rect 207 360 491 394
rect 525 360 537 394
rect 161 354 537 360
rect 272 120 623 126
rect 272 86 284 120
rect 318 86 577 120
rect 611 86 623 120
rect 272 80 623 86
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
port 9 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 6 nsew ground bidirectional abutment
rlabel nwell 29 544 63 561 0 VPB
port 8 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 7 nsew ground bidirectional
rlabel locali 112 241 146 307 0 G1
port 1 nsew signal input
rlabel locali 216 241 250 307 0 P1
port 2 nsew signal input
rlabel locali 352 241 386 307 0 G0
port 3 nsew signal input
rlabel locali 448 241 482 307 0 P0
port 4 nsew signal input
rlabel locali 552 241 586 307 0 CIN
port 5 nsew signal input
rlabel locali 284 220 318 320 0 COUT_N
port 10 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 736 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 736 203
string MASKHINTS_PSDM 0 323 736 582
string MASKHINTS_HVTP 0 468 736 544
<< end >>
