VERSION 5.7 ;
SITE limber_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END limber_site

END LIBRARY
