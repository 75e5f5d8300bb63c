* lane at tt
.param vsupply=1.2
