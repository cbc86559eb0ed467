* header for the behavioural cells: no device models
