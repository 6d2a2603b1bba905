Test inputs that we write go here. The guard-ring tests draw their small cells in a
temporary folder, so nothing is kept here yet.
