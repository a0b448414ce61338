# Fixture for char/liberty.py until gen/ writes build/lef/bx_inv_x1.lef: size only.
VERSION 5.8 ;
MACRO bx_inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SITE bx336_site ;
END bx_inv_x1
END LIBRARY
