* Stands in for signoff's header: the behavioural cells need no models.
.temp 25
