magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1260 1942 1804
<< nwell >>
rect -38 268 682 582
<< pwell >>
rect 0 -17 644 225
<< pmos >>
rect 132 348 162 432
rect 218 348 248 432
rect 408 348 438 432
<< nmoslvt >>
rect 132 74 162 200
rect 218 74 248 200
rect 408 74 438 158
<< ndiff >>
rect 79 188 132 200
rect 79 86 87 188
rect 121 86 132 188
rect 79 74 132 86
rect 162 188 218 200
rect 162 86 173 188
rect 207 86 218 188
rect 162 74 218 86
rect 248 188 301 200
rect 248 86 259 188
rect 293 86 301 188
rect 248 74 301 86
rect 355 146 408 158
rect 355 86 363 146
rect 397 86 408 146
rect 355 74 408 86
rect 438 146 491 158
rect 438 86 449 146
rect 483 86 491 146
rect 438 74 491 86
<< pdiff >>
rect 79 420 132 432
rect 79 360 87 420
rect 121 360 132 420
rect 79 348 132 360
rect 162 420 218 432
rect 162 360 173 420
rect 207 360 218 420
rect 162 348 218 360
rect 248 420 301 432
rect 248 360 259 420
rect 293 360 301 420
rect 248 348 301 360
rect 355 420 408 432
rect 355 360 363 420
rect 397 360 408 420
rect 355 348 408 360
rect 438 420 559 432
rect 438 360 517 420
rect 551 360 559 420
rect 438 348 559 360
<< ndiffc >>
rect 87 86 121 188
rect 173 86 207 188
rect 259 86 293 188
rect 363 86 397 146
rect 449 86 483 146
<< pdiffc >>
rect 87 360 121 420
rect 173 360 207 420
rect 259 360 293 420
rect 363 360 397 420
rect 517 360 551 420
<< poly >>
rect 132 432 162 458
rect 218 432 248 458
rect 408 432 438 458
rect 132 297 162 348
rect 218 297 248 348
rect 408 297 438 348
rect 132 287 248 297
rect 132 253 173 287
rect 207 253 248 287
rect 132 243 248 253
rect 347 287 438 297
rect 347 253 363 287
rect 397 253 438 287
rect 347 243 438 253
rect 132 200 162 243
rect 218 200 248 243
rect 408 158 438 243
rect 132 48 162 74
rect 218 48 248 74
rect 408 48 438 74
<< polycont >>
rect 173 253 207 287
rect 363 253 397 287
<< locali >>
rect 0 527 29 561
rect 63 527 121 561
rect 155 527 213 561
rect 247 527 305 561
rect 339 527 397 561
rect 431 527 489 561
rect 523 527 581 561
rect 615 527 644 561
rect 87 420 121 527
rect 87 344 121 360
rect 173 420 207 436
rect 173 344 207 360
rect 259 420 293 436
rect 259 287 293 360
rect 363 420 397 436
rect 363 344 397 360
rect 157 253 173 287
rect 207 253 223 287
rect 259 253 363 287
rect 397 253 413 287
rect 87 188 121 204
rect 87 17 121 86
rect 173 188 207 204
rect 173 70 207 82
rect 259 188 293 253
rect 259 70 293 86
rect 363 146 397 162
rect 363 70 397 82
rect 449 146 483 527
rect 449 70 483 86
rect 517 420 551 436
rect 517 17 551 360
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
rect 173 373 207 407
rect 363 373 397 407
rect 173 86 207 116
rect 173 82 207 86
rect 363 86 397 116
rect 363 82 397 86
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
rect 161 407 409 413
rect 161 373 173 407
rect 207 373 363 407
rect 397 373 409 407
rect 161 367 409 373
rect 161 116 409 122
rect 161 82 173 116
rect 207 82 363 116
rect 397 82 409 116
rect 161 76 409 82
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
port 5 nsew power bidirectional abutment
rlabel metal1 29 -17 63 17 0 VGND
port 2 nsew ground bidirectional abutment
rlabel nwell 29 544 63 561 0 VPB
port 4 nsew power bidirectional
rlabel pwell 29 -17 63 17 0 VNB
port 3 nsew ground bidirectional
rlabel locali 157 253 223 287 0 A
port 1 nsew signal input
rlabel locali 259 220 293 320 0 Y
port 6 nsew signal output
<< properties >>
string FIXED_BBOX 0 0 644 544
string LEFclass CORE
string LEFsite unithd
string LEFsymmetry X Y
string MASKHINTS_NSDM 0 -38 644 203
string MASKHINTS_PSDM 0 323 644 582
string MASKHINTS_HVTP 0 468 644 544
<< end >>
